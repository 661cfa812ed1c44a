# Partner capacitance of sc16_dpfa_1

In every evaluation one node of each dual-rail pair falls and its partner is
held, and the next precharge puts back the charge of the one that fell. A
difference in capacitance between the two nodes of a pair therefore becomes a
difference in supply charge between data values. `bench/captable.tcl` reads an
extracted netlist and lists the capacitance of every net beside that of its
partner, so that a layout change which unbalances a pair shows up before the
energy bench is run.

## Running it

    make captable
    tclsh bench/captable.tcl NETLIST PARTNERS ?OUT?

`make captable` extracts the cell and writes `build/captable/sc16_dpfa_1.md`
from `build/extracted/sc16_dpfa_1.spice`. Without OUT the table goes to
standard output. The first line of the table names the command that wrote it,
and the summary line below the table names the pair with the largest
difference in fF and the pair with the largest difference in percent of the
larger total.

The script stops with a non-zero exit and a message naming the file and line
on a missing file, an element other than a capacitor or a device of the three
models below, a line it cannot parse, a value that is not a number, or a net
of the partner list that is not in the netlist. Nets that are in neither a
pair nor a single list are kept in the table as `unlisted`, and are named
below the summary and on standard error.

## Partner lists

A partner list is a Tcl file with one `pair` per line and a `single` line for
the nets shared by both sides.

    pair dco_t dco_f
    pair cc1 cc0
    single EC ES cm

| file | network | pairs |
|---|---|---|
| `bench/partners/sc16_dpfa_1.tcl` | base, as drawn today, feet split | the mirror pairs of the layout, `cm` single |
| `bench/partners/sc16_dpfa_1_v3t.tcl` | V3t (`doc/study/dpfa_v3t.cdl`) | `cx1`/`cx0`, `cc1`/`dc1`, `cc0`/`dc0`, `cm`/`dm`, `sc1`/`sc0`, `sp0`/`sp1`, feet single |

Both lists also pair the rails of every input and output and the two dynamic
nodes of each network. When the layout moves to V3t, the second file replaces
the first. Until then the V3t list fails on today's netlist, because `dm`,
`dc1`, `dc0`, `cfoot` and `sfoot` do not exist there.

The V3t pairs were checked at switch level with `captable::check_complements`
(case `complements-v3t` of `tests/captable.test`). With EC and ES high, each
nfet conducts when its input rail is high, and a node falls when it is
connected to VGND. For all eight values of A B CI, exactly one node of every
internal pair falls, and `cfoot` and `sfoot` always fall, so every partner
claim of the V3t list holds. For 0 1 1 the falling carry nodes are `cc1`,
`cx1`, `dm` and `dc0`, as in `doc/study/README.md`. On today's network the
same check shows that `cc1` and `cc0` both fall for 0 0 0, 0 0 1, 1 1 0 and
1 1 1, that both feet of each network fall in every cycle and that `cm` falls
for some values only. The mirror pairs of today's layout are therefore matched
in capacitance without being complements.

Note that the V3t pairs `cc1`/`dc1` and `cc0`/`dc0` are not matched by the
schematic. Each `cc` node carries the diffusion of its CI device, which the
`dc` node lacks. From the schematic alone (no diffusion areas), the table puts
`cc1` 0.315 fF above `dc1` (29 % of the `cc1` device load), and the
drawn diffusion will add to that. The off nfet on each `dc` node that the study
proposes would close this gap.

## Components

| column | what is summed |
|---|---|
| wiring | every extracted capacitor on the net, to supplies and to other nets |
| to partner | the capacitors between the net and its partner, already in wiring |
| junction | AS x CJS + (PS - W) x CJSWS + W x CJSWGS of every drain and source on the net, at zero bias |
| overlap | W x (CGSO + CGSL + CF) of every drain and source on the net, the gate overlap seen from the diffusion |
| gate | W x L x Cox + W x (CGSO + CGSL + CF) for each side of every gate on the net |

Supplies (VPWR, VGND, VPB, VNB) get no row. A capacitor or an overlap between
two nets is counted on both. W and L are drawn sizes, and Cox is
3.9 x 8.85418e-12 F/m / TOXE.

The models use PERMOD = 1, so PS and PD include the edge along the gate, and
that edge has its own sidewall value CJSWGS, six times CJSWS on the nfet. We
take the gate edge out of the perimeter as BSIM4 does. A perimeter shorter
than W gives no STI sidewall.

The unit values are the tt values of `nshort_model`, `pshort_model` and
`phighvt_model` in `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`.
They are the same in every bin and are kept in `captable::models`. Case
`models-kit` of `tests/captable.test` compares them with what ngspice reports
for the kit.

| model | CJS F/m2 | CJSWS F/m | CJSWGS F/m | CGSO F/m | CGSL F/m | CF F/m | TOXE m |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1.35e-3 | 3.6735e-11 | 2.3823e-10 | 2.4491e-10 | 0 | 1.4067e-12 | 4.148e-9 |
| sky130_fd_pr__pfet_01v8 | 7.408e-4 | 9.9261e-11 | 2.4006e-10 | 5.2489e-11 | 9.5483e-12 | 1.2e-11 | 4.23e-9 |
| sky130_fd_pr__pfet_01v8_hvt | 7.461e-4 | 9.2783e-11 | 2.4794e-10 | 5.9320e-11 | 7.5139e-12 | 1.2e-11 | 4.23e-9 |

The gate column is an upper bound. For a 0.65/0.15 nfet it gives 1.132 fF,
where ngspice gives 0.985 fF with the channel inverted and 0.570 fF with the
gate at 0 V.

## sc16_dpfa_1 as drawn

From `make captable` on the layout of today, base network with split feet.

| pair | total fF | partner total fF | difference fF | difference % |
|---|---|---|---|---|
| A_F over A_T | 9.583 | 9.005 | 0.578 | 6.03 |
| B_F over B_T | 8.789 | 8.514 | 0.275 | 3.12 |
| CI_T over CI_F | 3.705 | 3.703 | 0.003 | 0.07 |
| CO_T, CO_F | 10.760 | 10.760 | 0.000 | 0.00 |
| S_F over S_T | 10.650 | 10.649 | 0.001 | 0.01 |
| dco_t over dco_f | 8.873 | 8.873 | 0.001 | 0.01 |
| ds_t over ds_f | 7.541 | 7.535 | 0.006 | 0.08 |
| cfoot_t, cfoot_f | 0.974 | 0.974 | 0.000 | 0.00 |
| cc1, cc0 | 2.884 | 2.884 | 0.000 | 0.00 |
| cx0, cx1 | 2.709 | 2.709 | 0.000 | 0.01 |
| sfoot_t, sfoot_f | 0.973 | 0.973 | 0.000 | 0.00 |
| sc1 over sc0 | 2.769 | 2.767 | 0.002 | 0.05 |
| sp0 over sp1 | 6.350 | 6.210 | 0.140 | 2.20 |

The largest mismatch is on the A pair, 0.578 fF (6.03 %), all of it wiring.
The B pair is the next one, and both pairs are heavier on the F rail, the
same skew as case C4 of the design review. Inside the cell only `sp0` and
`sp1` differ by more than 0.01 fF. Their wiring differs by 0.14 fF, beside a
coupling of 1.474 fF between them. The S_T wiring of 2.569 fF against 2.570 fF
on S_F is the figure that `signoff/pending` quotes for the sum-stub case.

## Check against ngspice

`tests/cases/captable_node_cap.tcl` flattens the extracted netlist into an
ngspice deck and holds every net with its own voltage source. VPWR and VPB
are at 1.8 V and every other net is at 0 V, so every nfet is off. Each net
under test gets an AC source of 1 V at 1 MHz, and its current gives the
capacitance with its nfet junctions at zero bias, which is the bias of the
table. The same net is also ramped from 0 to 1.8 V, and the charge over 1.8 V
gives the mean capacitance over that swing.

    tclsh tests/cases/captable_node_cap.tcl build/extracted/sc16_dpfa_1.spice build/captable/node_cap cfoot_t cfoot_f cc1 cc0 cx1 cx0 cm sfoot_t sfoot_f sc1 sc0 sp0 sp1

| net | table fF | ngspice AC at 0 V fF | ratio | ngspice charge 0 to 1.8 V fF | ratio |
|---|---|---|---|---|---|
| cfoot_t | 0.974 | 0.981 | 1.008 | 0.779 | 0.800 |
| cfoot_f | 0.974 | 0.981 | 1.008 | 0.779 | 0.800 |
| cc1 | 2.884 | 2.890 | 1.002 | 2.562 | 0.888 |
| cc0 | 2.884 | 2.902 | 1.006 | 2.562 | 0.888 |
| cx1 | 2.709 | 2.714 | 1.002 | 2.387 | 0.881 |
| cx0 | 2.709 | 2.727 | 1.007 | 2.387 | 0.881 |
| cm | 3.726 | 3.741 | 1.004 | 3.276 | 0.879 |
| sfoot_t | 0.973 | 0.981 | 1.008 | 0.778 | 0.800 |
| sfoot_f | 0.973 | 0.981 | 1.008 | 0.778 | 0.800 |
| sc1 | 2.769 | 2.787 | 1.007 | 2.447 | 0.884 |
| sc0 | 2.767 | 2.772 | 1.002 | 2.445 | 0.884 |
| sp0 | 6.350 | 6.366 | 1.003 | 5.960 | 0.939 |
| sp1 | 6.210 | 6.226 | 1.003 | 5.821 | 0.937 |

At zero bias the table is within 0.8 % of ngspice on every internal node,
and the rest is the intrinsic capacitance of the off devices, which the table
leaves out. That part is not the same for the two nodes of a mirror pair
(0.012 fF between `cc1` and `cc0`). The extractor names the drain and source of
mirrored devices the other way round (`cc1` is the drain of two devices and
`cc0` of one), and the model gives an off device a little more intrinsic
capacitance at its source than at its drain. The energy bench on the
extracted netlist will see the same step. Over the full swing the junctions are reverse biased and
the nodes hold 80 % (feet) to 94 % (`sp0`, `sp1`, with more wiring) of the
table value. Case `tiny-ngspice` repeats the AC check on the hand-worked cell
`tests/cases/captable_tiny.spice` within 3 %.

The ngspice check is meaningful only for nets with nfet diffusions alone. A
net with gates reads lower than the table, because the gate column is the
inverted value, and a net on a pfet diffusion has the pfet on at this bias.
