# sc16_dpfa_1

`sc16_dpfa_1` is the dual-rail precharge full adder of the carry-save rows. Its
carry pair is evaluated by EC and its sum pair by ES, so that in a row of the
multiplier the sum can wait one chain stage longer than the carry. Each output
rail is a footed domino stage: a pfet precharges the dynamic node while its
evaluate pin is low, an nfet network pulls one of the two nodes of a pair low
while the pin is high, an inverter drives the rail, and an hvt half keeper,
gated by the rail, holds the node that stays high.

## Function

| EC, ES | outputs |
|---|---|
| EC low | CO_T = CO_F = 0 |
| EC high, inputs valid | CO_T = maj(A, B, CI), CO_F its complement |
| ES low | S_T = S_F = 0 |
| ES high, inputs valid | S_T = A xor B xor CI, S_F its complement |

An input pair is valid when exactly one rail is high and is the spacer when
both are low. A pair never has both rails high. Neither network conducts
before every input pair it reads has left the spacer. Once a rail has risen,
it stays high until its own evaluate pin falls, even when the inputs return
to the spacer first, as they do in the block while the precharge ripples down
the chain. The Liberty and Verilog models follow this
(`doc/characterisation.md`), and the datasheet is
`doc/sc16_dpfa_1_datasheet.md`.

## Pins

| pin | direction | function |
|---|---|---|
| A_T, A_F, B_T, B_F, CI_T, CI_F | input | operand and carry-in pairs |
| EC | input | carry evaluate, high to evaluate |
| ES | input | sum evaluate, high to evaluate |
| CO_T, CO_F | output | carry pair |
| S_T, S_F | output | sum pair |
| VPWR, VGND | supply | 1.8 V and ground rails |
| VPB, VNB | bias | n-well and substrate, tied by `sc16_tap_1` |

## Circuit

The carry network is one shared decision diagram with CI next to the foot, B in
the middle and A at the dynamic nodes. The sum network is a differential XOR3
tree of the data rails. Every path from the foot to a dynamic node passes
three input devices, one of each pair. The network is the study's V3t
(`doc/study/README.md`). Each internal node of the carry has a partner that
falls exactly when it does not (`dm` for `cm`, `dc1` for `cc1`, `dc0` for
`cc0`, and the mirror pairs `cx1`/`cx0`), and the sum's internal nodes pair up
as `sc1`/`sc0` and `sp0`/`sp1`. A pfet precharges every internal node while
its evaluate pin is low, so no node keeps a level from an earlier cycle. The
two feet of each network share one node (`cfoot`, `sfoot`).

The `dc` nodes carry an nfet whose gate and source sit on VGND. It stands for
the CI device that every `cc` node has, so the partners see the same
diffusion and the same off device to ground when they are held (review
finding E5). `cm`, `dm`, `sp0` and `sp1` cross the centre line of the layout,
and each has one precharge pfet in each half.

| device | W/L (um) | count |
|---|---|---|
| network and foot nfet_01v8 | 0.65/0.15 | 32 |
| off nfet_01v8 on `dc0`, `dc1` | 0.65/0.15 | 2 |
| precharge pfet_01v8, dynamic nodes | 0.42/0.15 | 4 |
| precharge pfet_01v8, internal nodes | 0.42/0.15 | 16 |
| output inverter pfet_01v8 | 1.00/0.15 | 4 |
| output inverter nfet_01v8 | 0.42/0.15 | 4 |
| keeper pfet_01v8_hvt | 0.84/1.00 | 4 |

That is 66 transistors, against 28 in `sky130_fd_sc_hd__fa_1`.

## Layout

`mag/sc16_dpfa_1.mag` is written by the adder generator `tech/magic/dpfa.tcl`,
called by `mag/draw/sc16_dpfa_1.tcl` (`make draw`), and the sign-off checks on
every run that the committed file is what the generator draws today. The same
generator draws `sc16_dpdly_1`. The cell is mirror-symmetric about its vertical
centre line. The left half holds the true side of every pair and the right
half its mirror image, so the dynamic nodes, the output rails and the mirror
pairs of internal nodes see the same diffusion and wiring.

All nfets sit in one row at the bottom and all pfets in one row at the top.
The carry feet share the VGND region on the centre line. In the first nfet
island `cc1` and its partner's mirror `dc0`, and `cm` and `dm`, sit in
matching places, and a second island joins `cc1` and `dc0` from its two ends,
so that each partner has the same diffusion. The off nfet of `dc0` has its
gate contact below the row, on the VGND rail. The pfet row starts 0.6 um from
the centre line, the sum foot sits under a `ds_t` precharge pfet and the
output inverters under their pfets, so those gates are single poly columns.

The channel between the rows carries the data inputs on li1 and ES at
3.23 um. EC runs on li1 at 3.88 um, just under the pfet row, because twelve of
its pfet gates come down from the top. The B pair lies at the bottom (1.53 and
1.87 um) and swaps levels on the centre line: B_T climbs over a short met2
bridge and B_F steps down in li1. Each B rail therefore lies half on each
level, and the full-width A rails above it (2.21 and 2.55 um) couple to B_T
and B_F alike. The CI lines (2.89 um) run from the cell edge to the centre
line, CI_T on the left and CI_F on the right, so that A_F below them couples
to both CI rails alike, as A_T does to both B rails. Internal nodes run on met2 lines, 0.34 um apart from
0.85 um, reached by met1 risers from the diffusion contacts. Where an nfet and
a pfet contact of two nets line up, the net of the nfet sits at least two
levels lower, so that their risers never meet. The partners `cm` and `dm`, and
`sp0` and `sp1`, lie on neighbouring levels with lines of the same length.

| figure | sc16_dpfa_1 | sky130_fd_sc_hd__fa_1 | source |
|---|---|---|---|
| width x height (um) | 25.76 x 5.44 | 7.36 x 2.72 | LEF |
| area (um2) | 140.1 | 20.0 | sign-off run, lvs figure `sc16_dpfa_1.area_um2` |
| transistors | 66 | 28 | schematics |

The first layout (base network, 42 transistors) was 18.40 um wide, 100.1 um2.
The V3t network adds 24 devices, and the new ones are mostly 0.42 um pfets,
which fill the pfet row that the first layout left nearly empty. The width is
set by the pfet row, which also leaves the centre line free for the B
crossing. The cell misses the 50 um2 stretch bound of the specification (row
`dpfa_area`, 159.2 um2 over the bounding box with its n-well). A smaller
cell needs a second row of devices and another way to bring the inputs to the
gates, which is left for a later layout.

## Energy balance

The energy bench of the sign-off (`doc/energy_bench.md`) runs the extracted
cell through all 64 ordered input transitions at every corner, in four data
orders, with identical inverters on every input rail, beside
`sky130_fd_sc_hd__fa_1` extracted by the same command. The figures below are
from `signoff sim signoff/sc16.toml energy` on this layout, equal to those of
the whole sign-off run in CI of commit 15ee776, and the ff column from the
same command after the ff deck moved to the KLU solver
(`doc/energy_bench.md`, Run time). The rows `dpfa_ned`,
`dpfa_nsd`, `dpfa_ned_vs_fa1` and `dpfa_nsd_vs_fa1` hold, and
`dpfa_input_spread` misses.

| figure | tt 25 C | ss 125 C | ff 125 C | limit |
|---|---|---|---|---|
| NED %, worst order | 2.43 | 2.60 | 2.37 | 3 |
| NSD %, worst order | 0.56 | 0.62 | 0.54 | 1 |
| NED over fa_1 | 0.024 | 0.026 | 0.023 | 1 |
| NSD over fa_1 | 0.007 | 0.008 | 0.007 | 1 |
| input spread % | 2.67 | 2.54 | 2.63 | 1 |
| mean energy fJ, sc16_dpfa_1 | 273.4 | 283.4 | 284.0 | |
| mean energy fJ, fa_1 extracted | 33.5 | 34.3 | 35.2 | |
| mean energy fJ, fa_1 schematic | 25.9 | 26.3 | 27.4 | |
| EC to CO spread ps, early order | 17.7 | 26.4 | 17.0 | |
| ES to S spread ps, early order | 8.7 | 15.5 | 8.0 | |

Both netlists of fa_1 draw far less than our cell, 8.2 times less at tt for
the extraction and 10.6 times for the schematic.

On its schematic the same network gives NED 0.07 to 0.21 %, NSD 0.01 to
0.05 % and an input spread of 0.30 to 0.34 % over the three corners, so the
layout sets every figure of the table. We aimed at NED 1.5 % and NSD 0.5 %
after extraction and did not reach it.

`doc/sc16_dpfa_1_captable.md` lists the capacitance of every net beside its
partner, written by `bench/captable.tcl` from the extracted netlist. The mirror
pairs agree within 0.015 fF. The partners that the mirror does not match differ
more: `sp0` is 0.45 fF above `sp1`, `dc1` 0.28 fF above `cc1`, `dm` 0.09 fF
above `cm`, A_F 0.26 fF above A_T and B_T 0.25 fF above B_F.

Capacitance per node is not the whole story. Runs of the study bench on the
extracted netlist (`doc/study/README.md`) show that a held internal node, which
floats once its pfet is off, is pulled down during evaluation by the lines of
falling nodes next to it, by up to 0.6 V, and the next precharge puts that
charge back. Which neighbours fall depends on the data, so the coupling
between lines matters as much as the total. Moving met2 lines alone changed
NED at tt between 2.7 and 3.9 % on the first V3t draw. The inputs do the same.
In that draw A_F and B_T ran side by side on li1 and coupled by about 1.6 fF,
so the drivers drew about 5 fJ more when only one of the two rose. The
crossing of the B pair, the full-length CI lines and a new placement of the
met2 lines took the input spread from 3.4 to 2.7 % and NED from 2.8 to 2.6 %
at the worst corner. What is left of the input spread comes mostly with a late CI pair
(6.7 fJ in that order at tt, against 4.3 fJ with all data early). A layout
that reaches the aim needs partner lines with the same neighbours, and input
lines that do not run beside the lines of falling nodes.

## Keeper hold and evaluation

The hold bench (`doc/hold_bench.md`) runs the extracted cell at ff, 125 C with
every rail of the off network at 0.36 V, through the 64 ordered transitions in
the four data orders and then with each combination held for a 500 ns
evaluate phase. The evaluation bench runs the same transitions with 0 V on the
off rails at ss, -40 C and ss, 125 C. The figures are from the whole sign-off
run of this layout, and every hold and evaluation row of the cell holds.

| figure | corner | value | limit |
|---|---|---|---|
| lowest held node | ff 125 C | 1.686 V | |
| recovery over tc + ts | ff 125 C | 0 (0 ps of 746.8 ps) | at most 1 |
| highest held output rail | ff 125 C | 0.009 V | at most 0.18 V |
| held node after 500 ns | ff 125 C | 1.795 V | at least 1.62 V |
| slowest evaluation, to 0.9 VDD | ss -40 C | 0.703 ns | at most 1 ns |
| slowest evaluation, to 0.9 VDD | ss 125 C | 0.784 ns | at most 1 ns |

| dynamic node | worst transition (A B CI) | order | lowest level (V) |
|---|---|---|---|
| `dco_f` | 000 to 110 | late B | 1.686 |
| `dco_t` | 000 to 001 | late B, long cycle | 1.686 |
| `ds_f` | 010 to 100 | early | 1.696 |
| `ds_t` | 010 to 011 | early | 1.696 |

No held node falls below 0.9 VDD, so there is nothing to recover from within
a stage. The deepest dips come with a late B pair. A rerun of the worst
cycle (000 to 110, B late) with the internal nodes saved shows how. When B_T
rises, `cm` falls, and its partner `dm` on the next met2 level, which floats,
is pulled down with it. `dco_f` reaches `dm` through the A_T device and feeds
it until `dm` sits a threshold under VPWR (1.47 V), so `dco_f` falls to
1.686 V about 570 ps after B_T. The keeper brings it back to 1.797 V in the
following 1.2 ns. At the end of a 500 ns phase the keeper holds every held node
within 6 mV of VPWR against the leakage of the off path. In the evaluation bench the
slowest cycle is a carry that waits for a late CI pair (010 to 001 at ss,
125 C, 0.784 ns from the CI rail), and the slowest sum takes 0.688 ns from ES.

### Keeper size

The keeper is the narrowest that the kit's models allow for drawing a half
keeper as well, 0.84/1.00 um. `doc/study/keeper_sweep.tcl` ran the hold and
evaluation benches with all four keepers resized on the extracted netlist of
this layout (pfet_01v8_hvt has no model bin narrower than 0.42 um).

| keeper W/L (um) | lowest held node (V) | held rail (V) | after 500 ns (V) | eval ss -40 C (ns) | eval ss 125 C (ns) |
|---|---:|---:|---:|---:|---:|
| 0.84/1 | 1.686 | 0.0089 | 1.7946 | 0.703 | 0.784 |
| 0.42/1 | 1.642 | 0.0105 | 1.7907 | 0.646 | 0.712 |
| 0.84/2 | 1.674 | 0.0101 | 1.7893 | 0.762 | 0.853 |
| 0.84/4 | 1.694 | 0.0106 | 1.7795 | 0.895 | 1.032 |
| 0.84/8 | 1.724 | 0.0098 | 1.7580 | 1.173 | 1.361 |
| 0.42/8 | 1.683 | 0.0107 | 1.7244 | 0.887 | 1.026 |

Every size meets the three hold rows, so the rows alone do not pick a keeper.
A longer keeper is not a weaker one in effect, because its gate loads the
output rail: at L = 4 um and more the evaluation misses 1 ns at ss, 125 C.
Narrowing helps the evaluation, but the specification keeps the keeper at
0.84 um or wider. The margin that narrowing eats is that of the dip. The
held node may fall 0.18 V before it leaves the 0.9 VDD band, and the full
keeper lets it fall 0.114 V (a margin of 58 %) while half the width lets it
fall 0.158 V (14 %), less than the 30 % usual for domino keepers. 0.84/1.00
is therefore kept. It is the narrowest size allowed, and a longer gate would
only slow the evaluation.

The fault `dpfa_keeper_narrow` draws the `dco_t` keeper at 0.42 um. The
node then falls to 1.641 V at worst, still inside the band, and every hold row
passes (held rail 0.009 V, 1.791 V after 500 ns), so the fault is a listed
miss and the keeper is not weakened to catch it.
