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
(`doc/characterisation.md`). With the inputs at the spacer the discharged
dynamic node behind the rail floats, because the half keeper holds only a
node that stays high, so the rail holds for a short time only, not over a
long evaluate phase at high temperature. The models do not show that limit.
The datasheet is `doc/sc16_dpfa_1_datasheet.md`.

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
finding E5). `cm`, `dm`, `sp0` and `sp1` cross the centre line of their block,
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

`mag/sc16_dpfa_1.mag` is written by the row-cell generator
`tech/magic/dualrail.tcl` from the adder's network `mag/draw/adder.tcl`,
called by `mag/draw/sc16_dpfa_1.tcl` (`make draw`), and the sign-off checks on
every run that the committed file is what the generator draws today. The same
generator draws `sc16_dpdly_1`. Only li1 and met1 are drawn, so the router
has met2 and everything above it (`doc/template.md`).

The cell holds two blocks side by side, the sum network on the left and the
carry network on the right. Each block is mirror-symmetric about its own
centre line: the left half holds the true side of every pair and the right
half its mirror image, and the output inverter and keeper of each rail sit
at the block's outer edge. All nfets lie in one row at the bottom and all
pfets in one row at the top.

| item | y (um) | what runs there |
|---|---|---|
| N1, N2 | 0.755, 1.095 | met1 node tracks over the nfet row, reached through the li1 of the diffusion contacts |
| links | 1.53 to 4.44 | met1 from the top of an nfet contact up to a pfet contact or to P |
| inputs | 1.87 to 3.57 | li1 data lines, one level each, on the pin grid |
| EC, ES | 3.91 | li1, EC over the carry block and ES over the sum block |
| P | 4.86 | met1 node track under the VPWR rail, dropped onto pfet contacts |

A node on N1 or N2 reaches its pfet by a link from an nfet contact straight
under the pfet, or by a met1 riser from the track where the track above is
free. A node on P has a link up from each of its nfet contacts and drops
onto its pfet from the track. The dynamic node of each rail runs on N1 from
the network to a riser beside its keeper, joined to the keeper's drain by li1
under the keeper gate, and to a poly contact of its inverter gate. One pfet
island at each block edge holds the precharge pfet of another node, the
node's own precharge pfet, its hvt keeper and the output inverter, with the
shared contacts drawn wider so that the endcaps of the shorter devices keep
their poly spacing to the taller diffusion beside them.

Two blocks rather than one mirror for the whole cell come from the tracks.
Three nets of each network cross its centre line (`cfoot`, `cm`, `dm` and
`sfoot`, `sp0`, `sp1`), and they take all three node tracks there. With one
centre line for both networks six nets would have to cross it. Within a
block the interval of every net on the tracks is fixed by the diffusion, and
only one assignment fits three tracks: `dm` with `dc0`, `cm` with `dco_t`,
and `cfoot` with `cc1` and `cx1`. We put the partners `cm` and `dm` on N1 and
N2, each with a link to its own pfet over its nfet contact, and the others on
P. `cc1` then rises to P from both of its contacts, so `dc0`, its partner's
mirror, carries a second link that ends under the pfet row to match it. The
sum block follows the same plan with `sp0`, `sp1` and `sc1`.

The data lines run the whole width of the cell. The B and CI pairs swap
levels between the blocks: the first rail jumps over the other on met1 in the
carry block's left edge, where no met1 crosses the channel, and the second
steps on li1. Each rail of those pairs then lies next to both rails of the
neighbouring pair for about the same length, so the drivers' energy does
not depend on which of them rise together. The poly of every data gate rises
to the upper line of its pair, so that both rails' gates cross the other
rail's line once and load their lines alike. Input pins sit at the grid point
nearest the middle of their line whose 0.32 um square keeps 0.14 um from
every met1 of the cell, and output pins at the grid point beside the drain
of the inverter nfet.

| figure | sc16_dpfa_1 | sky130_fd_sc_hd__fa_1 | source |
|---|---|---|---|
| width x height (um) | 28.52 x 5.44 | 7.36 x 2.72 | LEF |
| area (um2) | 155.1 | 20.0 | sign-off run, lvs figure `sc16_dpfa_1.area_um2` |
| transistors | 66 | 28 | schematics |

The met2 layout before this one was 25.76 um wide (140.1 um2). Its internal
nodes ran on nine met2 lines across the cell, and five pins carried met2, so
the router could not cross it. The width of the li1 and met1 layout is set by
the pfet row: the pfets of nodes that link straight down sit over their nfet
contacts, and the keeper island follows the last of them. 62 sites also set
the tap pitch of the block flow at 63 sites (`doc/template.md`). The cell
misses the 50 um2 stretch bound of the specification (row `dpfa_area`).

## Energy balance

The energy bench of the sign-off (`doc/energy_bench.md`) runs the extracted
cell through all 64 ordered input transitions at every corner, in four data
orders, with identical inverters on every input rail, beside
`sky130_fd_sc_hd__fa_1` extracted by the same command. A cycle runs from one
falling evaluate edge to the next, so it holds the precharge after the word
before and the evaluation of this one, with 10 fF on every output, ES 0.6 ns
after EC and the inputs back at the spacer 0.2 ns after the evaluate pins
fall. The data are valid 0.6 ns before EC, or one pair 150 ps after EC in a
late order. NED and NSD depend on this window and timing. Counted over one
word's evaluation and its own precharge, NSD comes out higher, and with the
inputs at the spacer before the evaluate pins fall and the data later, both
do. The figures below are
from the sign-off run of this layout (commit 59f1e24, checks but the faults,
on an eight-core machine). The rows `dpfa_ned`, `dpfa_nsd`,
`dpfa_ned_vs_fa1` and `dpfa_nsd_vs_fa1` hold, and `dpfa_input_spread`
misses.

| figure | tt 25 C | ss 125 C | ff 125 C | limit |
|---|---|---|---|---|
| NED %, worst order | 2.52 | 2.43 | 2.46 | 3 |
| NSD %, worst order | 0.64 | 0.63 | 0.62 | 1 |
| NED over fa_1 | 0.025 | 0.024 | 0.024 | 1 |
| NSD over fa_1 | 0.008 | 0.008 | 0.008 | 1 |
| input spread % | 4.21 | 4.07 | 4.03 | 1 |
| mean energy fJ, sc16_dpfa_1 | 251.4 | 262.8 | 261.1 | |
| mean energy fJ, fa_1 extracted | 33.5 | 34.3 | 35.2 | |
| mean energy fJ, fa_1 schematic | 25.9 | 26.3 | 27.4 | |
| EC to CO spread ps, early order | 17.2 | 22.7 | 15.3 | |
| ES to S spread ps, early order | 4.6 | 6.0 | 4.3 | |

Both netlists of fa_1 draw far less than our cell, 7.5 times less at tt for
the extraction and 9.7 times for the schematic. The met2 layout before this
one gave NED 2.43, 2.60 and 2.37 %, NSD 0.56, 0.62 and 0.54 %, an input
spread of 2.67, 2.54 and 2.63 % and 273.4 to 284.0 fJ per cycle.

On its schematic the same network gives NED 0.07 to 0.21 %, NSD 0.01 to
0.05 % and an input spread of 0.30 to 0.34 % over the three corners, so the
layout sets every figure of the table. We aimed at NED 1.5 % and NSD 0.5 %
after extraction and did not reach it.

`doc/sc16_dpfa_1_captable.md` lists the capacitance of every net beside its
partner, written by `bench/captable.tcl` from the extracted netlist. The mirror
pairs within a block agree within 0.021 fF except `dco_t` and `dco_f` (0.099 fF),
the left one beside the crossing of the B and CI lines, and the partners that the mirror
does not match differ by 0.079 fF (`cc1` and `dc1`), 0.191 fF (`cm` and `dm`)
and 0.234 fF (`sp0` and `sp1`), because `cm` and `sp0` run 1.9 um less
track across their centre line. The output pairs differ by 0.26 fF (CO) and
0.20 fF (S), because the false sum and the true carry sit side by side
between the blocks and the other two at the cell's edges. The input pairs
differ by 0.007 fF (A), 0.19 fF (B) and 0.17 fF (CI).

The energy per cycle is almost exactly the sum of a part set by the data of
the cycle before and a part set by the data of this one (a least-squares fit
of the 64 cycles leaves 0.015 fJ), and the coupling between lines matters as
much as the capacitance per node. A held internal node, which floats once its
pfet is off, is pulled down during evaluation by the lines of falling nodes
next to it, and the next precharge puts that charge back. On the first draw
of this layout, with the partners on different kinds of route (`cm` on a
track with one riser, `dm` on P with two links), NED was 4.50 % at tt and
the partners differed by up to 1.8 fF. Putting both partners on N1 and N2
with a link each took NED to 3.63 %, the B and CI crossing to 3.12 %, and
letting the poly of both rails of a pair reach the upper line to 2.52 %
(review section L, `doc/design_review.rst`). The inputs do the same. Every
met1 link crosses every input line, so a pair that rises late, after EC,
while carry nodes fall, draws up to 4 fJ more on average than the early
order, and a late CI pair spreads 9.4 fJ with the data at tt. With all data
early the drivers spread 3.1 fJ.

## Keeper hold and evaluation

The hold bench (`doc/hold_bench.md`) runs the extracted cell at ff, 125 C with
every rail of the off network at 0.36 V, through the 64 ordered transitions in
the four data orders and then with each combination held for a 500 ns
evaluate phase. The evaluation bench runs the same transitions with 0 V on the
off rails at ss, -40 C and ss, 125 C. The figures are from the sign-off run
of this layout (commit 59f1e24), and every hold and evaluation row of the
cell holds.

| figure | corner | value | limit |
|---|---|---|---|
| lowest held node | ff 125 C | 1.781 V | |
| recovery over tc + ts | ff 125 C | 0 (0 ps of 669.7 ps) | at most 1 |
| highest held output rail | ff 125 C | 0.009 V | at most 0.18 V |
| held node after 500 ns | ff 125 C | 1.795 V | at least 1.62 V |
| slowest evaluation, to 0.9 VDD | ss -40 C | 0.686 ns | at most 1 ns |
| slowest evaluation, to 0.9 VDD | ss 125 C | 0.745 ns | at most 1 ns |

| dynamic node | worst transition (A B CI) | order | lowest level (V) |
|---|---|---|---|
| `dco_f` | 011 to 011 | late CI | 1.782 |
| `dco_t` | 011 to 100 | late CI | 1.781 |
| `ds_f` | 011 to 010 | early | 1.784 |
| `ds_t` | 101 to 101 | early | 1.784 |

No held node falls below 0.9 VDD, so there is nothing to recover from within
a stage. The met2 layout before this one let `dco_f` fall to 1.686 V with a
late B pair: its partner `dm`, floating on the met2 level next to the falling
`cm`, was pulled down with it and fed from `dco_f` through the A_T device. In
this layout the dips are under 20 mV. At the end of a 500 ns phase the keeper
holds every held node within 6 mV of VPWR against the leakage of the off path.
The evaluation is faster than on the met2 layout, which took 0.703 and
0.784 ns.

### Keeper size

The keeper is the narrowest that the kit's models allow for drawing a half
keeper as well, 0.84/1.00 um. `doc/study/keeper_sweep.tcl` ran the hold and
evaluation benches with all four keepers resized on the extracted netlist of
the met2 layout before this one (pfet_01v8_hvt has no model bin narrower than 0.42 um).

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

The fault `dpfa_keeper_narrow` draws the `dco_t` keeper at 0.42 um. On the
li1 and met1 layout the node then falls to 1.775 V at worst, against 1.781 V
with the full keeper, still inside the band, and every hold row passes
(1.641 V on the met2 layout), so the fault is a listed miss and the keeper is
not weakened to catch it.
