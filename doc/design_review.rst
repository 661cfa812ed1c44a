Design review
=============

Three reviews of the plan found the cases below. The first was made before
any design work, from the statement of work and the plan alone, the second
from the plan and the specification, and the third after the first layout,
on the change of the energy-balance plan. Each finding is a failing case that was
worked through, with the fix taken and the test or run that covers it. Where the part
is not built yet, the last column names the work that will cover it, and the
item is open in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The first ``sc16_dpfa_1`` schematic draws 86.8 to 92.9 fC per cycle at
       tt over its inputs (NED 6.6 %, NSD 2.5 %), up to 11.6 % NED at ss
       -40 C, because held-side internal nodes keep the previous data.
     - serious
     - Internal-node state and charge balance became the first design study,
       on all 64 ordered input transitions. The limits stay at NED 3 % and
       NSD 1 %.
     - Energy bench of the sign-off on the extracted V3t layout in li1 and
       met1, all 64 transitions in four data orders at every CI corner: NED
       2.43 to 2.52 %, NSD 0.62 to 0.64 % (sign-off run of 59f1e24, rows
       ``dpfa_ned`` and ``dpfa_nsd`` met). The variants are compared in
       ``doc/study/README.md``.
   * - R2
     - At ff, 125 C a full and a half-width keeper both hold the node at
       1.79 V against 62 nA of leakage, so a DC hold test cannot see the
       narrowed-keeper fault.
     - serious
     - The hold row measures recovery after the worst charge sharing within
       one chain stage, and 500 ns of hold. The keeper is never narrower than
       0.84 um and is not weakened to catch the fault.
     - Hold bench ``hold`` at ff, 125 C with the off network at 0.36 V:
       the held nodes fall at worst to 1.781 V, inside the 0.9 VDD band, so
       the recovery is 0 of a 669.7 ps stage, the held rail stays at
       0.009 V and the node is at 1.795 V after 500 ns. The keeper stays
       0.84/1.00 (``doc/sc16_dpfa_1.md``). A narrowed keeper still holds
       every row, so fault ``dpfa_keeper_narrow`` is a listed miss
       (``sc16:faults:dpfa_keeper_narrow``).
   * - R3
     - A 10 x 0.3 um met1 strip adds only about 0.91 fF, about 1.7 % of NED,
       which a balanced cell absorbs.
     - serious
     - The extra-met1 fault is sized to at least 3 fF by extraction, with the
       hand calculation in the patch.
     - Fault ``dpfa_extra_met1``: a met1 strip under the VPWR rail adds
       4.1 fF to S_T by extraction (3.5 fF by hand), and NED rises to 7.0 to
       7.4 %, so ``spec:dpfa_ned`` fails and the fault is caught (whole
       sign-off run).
   * - R4
     - Row 2's carry is armed by E2 before its B pair arrives, so a model with
       evaluate arcs only, a ``legal`` that forbids EC low with ES high, or a
       Verilog model that samples at the edge disagrees with the block.
     - serious
     - Liberty gets data arcs as well as evaluate and precharge-reset arcs,
       ``legal`` allows EC low with ES high, and the Verilog model evaluates
       while its evaluate pin is high.
     - Logic, liberty and arcs checks pass for ``sc16_dpfa_1`` at tt, ss
       125 C and ff 125 C. The block's precharge order, where a pair returns
       to the spacer while its evaluate pin is still high, is run on the
       extracted cell and on the Verilog model by ``tests/char.test``
       (``doc/characterisation.md``).
   * - R5
     - A routed block without a filler leaves gaps of one or two sites, and
       the neighbouring n-wells end 0.46 or 0.92 um apart.
     - serious
     - ``sc16_tap_1`` is one site wide and fills such gaps.
     - Drawn in this issue; abutment passes in the sign-off run. The routed
       check comes with the 4x4 block.
   * - R6
     - The router gives the two rails of a pair unequal wire, about 0.9 fF on
       one rail for 0 x 0 against 15 x 15.
     - serious
     - The block flow reports the capacitance difference of every routed pair,
       as a stretch row. Pair matching is later work.
     - Block issue (``brief:block:mult4x4`` open).
   * - R7
     - The block bench at three corners with 17 cycles, its fault run and the
       characterisation come to about 150 minutes on 2 cores.
     - serious
     - Three block cycles at tt and ss 125 C, function left to Icarus, CI
       corners tt 25 C, ss 125 C and ff 125 C, 5 x 5 tables.
     - CI wall time, recorded in each issue's closing note; the split by
       stage and the budget in ``doc/ci.md``.
   * - R8
     - The first issue as planned takes six hours or more.
     - serious
     - Split into template and layout, energy and hold study, and
       characterisation.
     - Issue plan.
   * - R9
     - The mirror sum fires on 000 and 111 without waiting for the carry, and
       that path is one device deeper.
     - minor
     - The sum is a differential XOR3 tree of the data rails, three devices
       and a foot on every path.
     - ``cdl/sc16_dpfa_1.cdl`` and its layout pass LVS; the logic check comes
       with the characterisation issue.
   * - R10
     - With 100 ps per stage and a 50 ps slack limit, the shorted-stage fault
       is caught by a few ps only.
     - minor
     - The limit is a slack of at least 0 ps; the faulted slack is about
       ``t_buffer - ts``.
     - Early-evaluation row and shorted-stage fault, block issue.
   * - R11
     - The plan counted four adders per carry-save row instead of three.
     - minor
     - Corrected to twelve adders.
     - Icarus test of 5000 pairs, block issue.
   * - R12
     - Replacing both inverters of a line with ``sc16_buf_8`` drops
       ``sc16_inv_2`` from the block.
     - minor
     - Later blocks keep at least one ``sc16_inv_2``.
     - Routed check, block issue.
   * - R13
     - The plan's 100 ps per domino stage is half the measured 230 to 290 ps,
       and ss 125 C is the slow corner.
     - minor
     - Estimates corrected; eight stages take about 7.3 ns at ss 125 C.
     - Block timing bench. The chain bench measures 1.30 to 1.34 ns per
       stage at ss 125 C with lines of four adders and 110 um of wire
       (li1 and met1 layout, commit 211d8d6), so E7 rises about 9.35 ns
       after EVAL and the last sums settle about 0.55 ns later, 0.1 ns
       inside the 10 ns half period at 50 MHz. The met2 layout took 1.44 to
       1.47 ns per stage. The block bench decides with routed lines. Its levers are the line driver
       (``sc16_buf_8``) and the load of the inner lines, which carry six
       pins.
   * - R14
     - The sign-off DRC places each row cell between taps, so
       ``sc16_dpfa_1`` cannot pass DRC before a tap exists.
     - serious
     - ``sc16_tap_1`` is drawn together with ``sc16_dpfa_1``.
     - drc and abutment pass for both cells in this issue's sign-off run.
   * - R15
     - With EVAL high at power-up every pair starts at 1 and 1, which the
       half keepers cannot clear.
     - minor
     - EVAL must be low at power-up; the first product is valid after the
       first precharge.
     - Block datasheet, block issue.

Second review
-------------

Four cases were found by reading the plan and the specification. Each was run
as the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - An output capture latch that follows A_T while its enable is high,
       enabled by E7, closes on the spacer: EVAL falls, the AND of product
       bit 0 precharges at once, and E7 falls seven stages later. The cell
       would still pass LVS and logic, because its Verilog describes the same
       latch. ``tests/cases/d2s_spacer_capture.v`` (Icarus, 500 ps per stage)
       ends with the following latch at Q = 0 and a set-reset latch at Q = 1
       for a product bit of 1.
     - serious
     - ``sc16_d2s_1`` is to be set by A_T and reset by A_F while E is high
       and to hold on the spacer, with E driven by the last evaluate line.
       The block test must read Q through a precharge.
     - ``sc16_d2s_1`` is not drawn yet (``brief:cell:sc16_d2s_1``).
   * - C2
     - If the energy and hold benches apply all data before EC, a node
       discharged in an earlier cycle is refilled by the precharge pfet
       through the newly valid A device, and no charge sharing shows at
       evaluation. In the block the previous row's sum arrives after EC.
       At schematic level (``doc/study``) the base network gives NED 4.37 %
       with all data early and 4.94 % with A late.
     - serious
     - The benches return every pair to the spacer in precharge and apply one
       pair after the evaluate edge, each pair in turn, and judge the worst.
     - The energy bench runs the early order and each pair late in turn and
       judges the worst (NED worst with B or CI late, 2.52 % at tt). The hold
       and evaluation benches run the same four orders. The deepest dips of
       a held node come with a late CI pair (1.781 V at ff, 125 C), and the
       slowest evaluation at ss, 125 C takes 0.745 ns.
   * - C3
     - The chain stage ``sc16_dpdly_1`` has one fixed input combination. If
       it is a fast one, a slow sum followed by a slow carry in the block
       could outrun the stage by up to 120 ps, and three block cycles may miss
       the operands that show it. At schematic level (``doc/study``, tt) the
       sum delay is the same for every combination and the carry spreads by
       26 ps on the base network (225.0 to 250.8 ps) and by 3 ps on V3t, so
       the gap is far smaller than the case assumed, but it is not zero.
     - minor
     - The delay stage ties its inputs to the slowest carry plus sum. On the
       extracted adder wired as the stage (``doc/study/stage_ties.tcl``),
       0 0 1 and 1 1 0 are slowest at tt and ss 125 C, 842.4 and 1112.9 ps
       from E to Z, 5.3 and 20.0 ps above 0 0 0 and 1 1 1, and
       ``sc16_dpdly_1`` is tied to 1 1 0. The chain bench
       (``doc/chain_bench.md``) times the stage with its two line inverters
       against the adder's slowest sum and slowest carry on the same lines,
       over every combination and last pair. The block bench uses routed
       capacitance and operand pairs that exercise the slowest sum-to-carry
       paths.
     - Chain bench: D - (ts + tc) is 77.8, 78.7, 73.0 and 81.5 ps at
       tt, ss 125 C, ff 125 C and ss -40 C. The block bench is not built
       yet (``sc16:spec:early_evaluation*``).
   * - C4
     - The energy bench drives the inputs from ideal sources, so a difference
       between the capacitance of the two rails of an input pair never shows
       in NED, although in the block the previous stage charges that rail
       from VPWR. The extracted ``sc16_dpfa_1`` has such a difference: with
       every rail driven by the same inverter and the cell in precharge
       (``tests/cases/dpfa_input_rail_charge.sp`` at tt), a rising A_T draws
       12.0 fC and a rising A_F 14.1 fC, about 3.8 fJ per cycle, and B_T and
       B_F draw 13.6 and 14.1 fC. The lines of a pair are mirror images but
       lie on different levels with different neighbours and stub lengths.
     - serious
     - The energy bench drives each input rail from an identical inverter and
       counts that charge. The B and CI rails swap levels between the two
       blocks of the layout, and the poly of both rails of a pair reaches the
       upper of their lines, so that no two pairs couple unevenly and both
       rails load their lines alike (section L).
     - Energy bench, row ``dpfa_input_spread``: missed at 4.03 to 4.21 %
       against 1 %, listed in ``signoff/pending``. The rails of a pair differ
       by 0.007 fF (A), 0.19 fF (B) and 0.17 fF (CI)
       (``doc/sc16_dpfa_1_captable.md``). The met2 layout gave 2.54 to
       2.67 %, and the first V3t draw 3.21 to 3.36 %.

Energy-balance review
---------------------

The change of plan after the first layout (the V3t network, matched partner
nodes and a locked row on the input rails) was reviewed once more by reading
and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - A per-pair difference of mean driver charges reads zero when each
       rail's charge depends on the other operands, about 1 fC (0.85 %) on
       the base carry network.
     - serious
     - The input row is the spread of the summed driver energy per cycle
       over the transitions and orders. Per-pair charges stay a diagnostic.
     - Energy bench, ``dpfa_input_spread_pct`` (4.03 to 4.21 %, missed)
       beside ``dpfa_charge_*_fc``, whose pairs differ by at most 0.24 fC at
       tt.
   * - E2
     - One pair passing at 0.95 % while all three skew the same way gives
       2.85 % between 0 0 0 and 1 1 1.
     - serious
     - The spread sums all pairs in one cycle.
     - Energy bench, the same figure. On the first V3t draw the drivers drew
       65 fJ in the early order at tt when A = 0 and B = 1, and 68 to 72 fJ
       for the other A B values, because A_F and B_T coupled on li1. With the
       B pair crossed at the centre line the four A B values draw 71.9 to
       74.0 fJ on average on the met2 layout. The li1 and met1 layout swaps
       the B and CI pairs between its blocks (section L).
   * - E3
     - No input row for ``sc16_dpand2_1``, whose operand pairs each drive
       four gates in the block. A 2.1 fC pin skew becomes about 15 fJ for
       each operand bit that is 1.
     - serious
     - Locked row ``dpand2_input_spread``. Each rail of a pair drives as many
       gates as its partner, and both pairs swap their li1 levels on the
       axis of the cell (``doc/sc16_dpand2_1.md``).
     - Energy bench, ``dpand2_input_spread_pct``: 2.27 to 2.31 % over the
       corners, missed (``sc16:spec:dpand2_input_spread*``), against 0.45 to
       0.64 % on the schematic. The capacitance table puts A_T 0.13 fF and
       B_T 0.14 fF above their partners, about 0.24 fC at 1.8 V.
   * - E4
     - Charge per cycle cannot see data-dependent current timing. EC to CO
       spreads over 26 ps on the base network.
     - moderate
     - The energy bench reports the spread of the evaluate-to-rail delays.
     - Energy bench, ``dpfa_ec_to_co_spread_ps`` and
       ``dpfa_es_to_s_spread_ps``. Within the early order EC to CO spreads by
       15.3 to 22.7 ps and ES to S by 4.3 to 6.0 ps over the corners. The
       printed figures (81 to 125 ps) are larger because a late pair is timed
       from its own edge.
   * - E5
     - Partners matched in capacitance differ in leakage. With a 500 ns
       evaluate phase at ff, 125 C, more than about 2.8 nA of difference
       exceeds 1 % of the cycle energy.
     - serious if that large
     - The bench runs a 1 us cycle with a 500 ns evaluate phase at ff, 125 C
       and reports the worse period. Each ``dc`` node has an off nfet to
       VGND, as its ``cc`` partner has its CI device.
     - Energy bench at ff, 125 C: the 1 us cycle gives NED 0.63 to 0.65 %
       and NSD 0.20 to 0.21 % on 1186 to 1190 fJ per cycle, below the 4 ns
       figures (2.46 %, 0.62 %).
   * - E6
     - NED and NSD were given without their window and timing, and a risen
       rail as held for any time with its inputs at the spacer.
     - minor
     - The datasheet and the cell page state both limits.
     - Documents only, no test.

Fault draw
----------

Fourteen single faults were drawn at random (seed 7129) in copies of the
first ``sc16_dpfa_1`` layout and schematic: deleted cuts, moved or swapped
labels, narrowed devices, changed widths and thresholds, and added metal. The
sign-off caught twelve. Two survived, and a third (the met1 stub) was caught
only because the committed LEF no longer matched, and survives once the LEF
is refreshed with ``make views``. The three changes are kept as cases in
``tests/cases/``, each a patch of the adder generator, and
``tests/cases/draw_case.sh PATCH`` redraws the cell with one of them in a copy
of the project, refreshes the committed layout and LEF there, and runs the
drawn checks. All three still pass every drawn check, on the first layout,
on the V3t layout in met2 and again in li1 and met1, so they stay listed as
``brief:miss:`` rows. The figures come from the sign-off's extraction in
those copies and from the contact and sheet resistances in the kit's Magic
technology file.

A second draw of fourteen faults on the V3t layout and schematic, with
another seed, was made at the third review. Thirteen were caught by drc, lvs,
pex or lef. The three survivors fall in the classes of D1 and D3, so they are
added to those rows and have no case files of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - One of the li1-to-met1 cuts of the VPWR rail removed
       (``draw_vpwr_cut.patch``), one of 40 on the first layout, of 56 on
       the V3t layout in met2 and of 62 in li1 and met1. The second draw
       removed another of the 56, which survived as well.
     - none
     - None needed. The li1 under the rail carries the current 0.46 um to
       the next cut on each side, about 35 ohm each way (12.8 ohm per
       square) or 17 ohm in parallel, against the kilo-ohm on-resistance of
       the pfets it feeds. The delay moves by well under 1 %, and the charge
       drawn per cycle, which the energy rows judge, does not change.
     - Nothing sees it; ``brief:miss:draw_vpwr_cut`` stays listed.
   * - D2
     - One of the two diffusion contacts of the first VGND region of the
       nfet row removed (``draw_foot_contact.patch``). On the first layout
       that region fed the left carry and sum feet, and on the V3t layout it
       is the region on the centre line shared by the two carry feet.
     - minor
     - None yet. At 185 ohm a contact, the VGND column under the feet gains
       about 92 ohm. In a stack of four 0.65/0.15 um
       nfets discharging 12 fF at tt, 92.5 ohm under the foot moves the
       50 % fall time from 154.4 to 156.7 ps (1.5 %), so the true side
       evaluates a few ps later. The charge per cycle does not change. The
       sign-off extracts capacitance only, so no simulation of ours carries
       contact resistance. The evaluate-to-rail delay spread of the energy
       bench (review finding E4) would show it once extraction includes
       resistance.
     - Nothing sees it; ``brief:miss:draw_foot_contact`` stays listed.
   * - D3
     - A 2.1 x 0.17 um met1 stub on S_T (``draw_sum_stub.patch``). On the
       first layout S_T went from 2.569 to 2.678 fF of wiring against
       2.570 fF on S_F, on the V3t layout in met2 from 1.896 to 2.036 fF
       against 1.896 fF, and in li1 and met1 from 1.234 to 1.300 fF against
       1.430 fF. The second draw added 0.5 um met1 stubs on S_F (0.053 fF)
       and on S_T (0.079 fF), which survive once the LEF is refreshed.
     - minor
     - None yet. The extra 0.14 fF is 0.25 fC on the cycles where S_T rises,
       about 0.17 % of the 273 fJ per cycle of the V3t cell at tt, so NED
       moves by at most about 0.17 % against its 3 % limit. The energy rows
       cannot fail on it, which is why the specification's extra-met1 fault
       is sized at 3 fF (finding R3). The clean cell's sum rails match to
       1 aF, and the capacitance table of the extracted netlist
       (``doc/sc16_dpfa_1_captable.md``) shows the stub as a 0.14 fF pair
       difference, but nothing judges that table.
     - Nothing fails on it; ``brief:miss:draw_sum_stub`` stays listed.

Redraw in li1 and met1
----------------------

The adder was redrawn so that the router can cross it (``doc/template.md``,
``doc/block_flow.md``). Each step of the redraw was run through the drawn
checks, the capacitance table and the energy bench at tt, and the cases
below are what those runs showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The met2 layout runs nine met2 lines across the cell and puts met2 in
       five pins. Two adders in the routing probe give 30 violations after
       11 iterations of the detailed router.
     - serious
     - Row cells are drawn in li1 and met1 only. Node tracks run on met1
       over the nfet row and under the VPWR rail, inputs on li1 across the
       channel, and met1 links cross the channel.
     - ``tests/metal_rule.test`` on every LEF and GDS, and the routing probe
       in ``make test``: 0 violations after 1 iteration.
   * - L2
     - The first li1 and met1 draw, 74 sites wide, puts diffusion 17 um from
       the taps beside it, and the sign-off DRC shows LU.2 and LU.3. Any cell
       wider than the 59 sites between taps at ``tapcell -distance 14`` does
       not fit, and a stand-in of 61 sites stopped the block flow at
       detailed placement (DPL-0036).
     - serious
     - The pfets pack from the block edges and share islands, so the cell
       is 62 sites (28.52 um). The taps are 63 sites apart
       (``-distance 14.5``), 14.42 um from the farthest diffusion.
     - Sign-off drc of the cell between taps, and the probe with both flips.
   * - L3
     - On that draw the partners used different kinds of route (``cm`` on a
       track with one riser and a shared pfet drain, ``dm`` on P with two
       links), 1.83 fF apart, and NED was 4.50 % at tt, NSD 1.06 %.
     - serious
     - The only assignment of nets to the three tracks that fits puts
       ``cm`` and ``dm`` on N1 and N2, each with a link to its own pfet over
       its nfet contact, and ``dc0`` carries a second link to match ``cc1``
       on P. With ``cm`` on N2 the partners differed by 0.07 to 0.53 fF and
       NED was 3.63 %. With the longer ``dm`` on N2, away from the VGND
       contacts under N1, they differ by 0.08 to 0.23 fF.
     - Capacitance table and energy bench, rows ``dpfa_ned`` and
       ``dpfa_nsd``.
   * - L4
     - The B rails lay 1.24 fF apart, B_F between B_T and A_T and B_T with
       no line below it, and the input spread was 10.3 % at tt.
     - serious
     - The B and CI pairs swap levels between the blocks (met1 jump, li1
       step), so each rail of a pair lies next to both rails of its
       neighbouring pair for about the same length. Input spread 4.44 %,
       NED 3.12 % at tt.
     - Energy bench, ``dpfa_input_spread``, still missed
       (``sc16:spec:dpfa_input_spread*``).
   * - L5
     - The A rails differed by 0.29 fF, since the poly of an A_F gate
       crosses the A_T line on its way up and the poly of an A_T gate stops
       below A_F. Swapping the A levels moved the data dependence of the
       energy per cycle with the A and B values of the cycle before.
     - serious
     - The poly of every data gate rises to the upper line of its pair.
       The A rails then differ by 0.007 fF, and NED is 2.52 % at tt.
     - Energy bench at every corner, NED 2.43 to 2.52 %.
   * - L6
     - The input pins of the redrawn cells are li1 lines across the cell,
       crossed by met1 links, and pin access in the detailed router takes
       6 min 51 s of the probe's 6 min 54 s on two threads.
     - moderate
     - None yet. Pins as single grid squares would leave the rest of each
       line in an obstruction that touches the router's mcon.
     - CI wall time of the block stage (``doc/ci.md``).
