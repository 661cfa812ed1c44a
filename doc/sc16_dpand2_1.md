# sc16_dpand2_1

`sc16_dpand2_1` forms one partial product of the multiplier. It is a footed
dual-rail domino AND: while E is low both output rails are low, and when E
rises exactly one rail rises once both operand pairs have left the spacer.
Every path from the foot passes one device of the A pair and one of the B
pair, so the gate waits for both operands whatever their values, and the
evaluated rail is a function of the data alone.

## Function

| E | A | B | X_T | X_F |
|---|---|---|---|---|
| 0 | any | any | 0 | 0 |
| 1 | spacer | any | 0 | 0 |
| 1 | any | spacer | 0 | 0 |
| 1 | 1 | 1 | 1 | 0 |
| 1 | 0 or 1 | 0 or 1, not both 1 | 0 | 1 |

In rail terms `X_T = A_T B_T` and `X_F = A_F (B_T + B_F) + A_T B_F`. Applied
to a signal and its own rail swap (A_T = a_t, A_F = a_f, B_T = a_f,
B_F = a_t) the gate gives a dual-rail zero that still precharges and
evaluates in every cycle; the first block uses it at the half-adder
positions.

## Pins

| pin | direction | function |
|---|---|---|
| A_T, A_F | input | operand A, dual rail |
| B_T, B_F | input | operand B, dual rail |
| E | input | evaluate, high to evaluate |
| X_T, X_F | output | product, dual rail |
| VPWR, VGND | supply | 1.8 V and ground rails |
| VPB, VNB | bias | n-well and substrate, tied by `sc16_tap_1` |

## Circuit

The network (`cdl/sc16_dpand2_1.cdl`) has B next to the foot and A on top,
as the adder's carry has CI next to its foot. B_T leads to `n1` and B_F to
`n0`; from `n1` A_T reaches `dx_t` and A_F reaches `dx_f`, and from `n0`
both A devices reach `dx_f`. Alone, this network discharges three internal
nodes when A = 1 and four when A = 0, because `n1` hangs on `dx_f` through
A_F. We treat it as the adder's carry was treated (`doc/study/README.md`):

- Two complement nodes sit on the other side from `n1` and `n0`. `m1` has
  A_T to `dx_f` and A_F to `dx_t`, and `m0` has both A devices to `dx_t`.
  Each has an off nfet to VGND in place of the B device of its partner.
  Every evaluation then discharges the foot, one dynamic node and exactly
  two of the four internal nodes: `n1 m0` for A B = 1 1, `n1 n0` for 0 1,
  `n0 m1` for 1 0 and `n0 n1` for 0 0.
- Every internal node has its own precharge pfet, so nothing is left from
  an earlier cycle when a pair arrives late.
- The two feet (E) share one node, and each output has the adder's inverter
  and hvt keeper.

| device | W/L (um) | count |
|---|---|---|
| foot nfet_01v8 (E) | 0.65/0.15 | 2 |
| B nfet_01v8 | 0.65/0.15 | 2 |
| A nfet_01v8 | 0.65/0.15 | 8 |
| off nfet_01v8 on `m1`, `m0` | 0.65/0.15 | 2 |
| precharge pfet_01v8 | 0.42/0.15 | 6 |
| output inverter | pfet_01v8 1.00/0.15, nfet_01v8 0.42/0.15 | 2 each |
| keeper pfet_01v8_hvt | 0.84/1.00 | 2 |

That is 26 transistors against 6 in `sky130_fd_sc_hd__and2_1`. Each A rail
drives four gates and each B rail one, and every A and B rail sees the same
number of gates as its partner.

## Layout

`mag/sc16_dpand2_1.mag` is drawn by the row-cell generator
(`tech/magic/dualrail.tcl`) from the network given in
`mag/draw/sc16_dpand2_1.tcl`, in li1 and met1 only, 27 sites wide. It is
one mirror-symmetric block. The AND is not its own dual, so no renaming of
nets turns one half into the other. Both halves therefore hold the same
devices at the same places, with the rails of each pair swapped, and the
right half names its own nets:

| half | first strip, from the axis | second strip |
|---|---|---|
| left | VGND E xfoot B_T n1 A_F dx_f A_T m1 | n1 A_T dx_t A_F m1 (off) VGND |
| right | VGND E xfoot B_F n0 A_T dx_f A_F n0 | m0 A_F dx_t A_T m0 (off) VGND |

Each internal node has one contact inside a strip and one at a strip end,
and `dx_t` and `dx_f` each have a contact at the same place on both halves.
The foot joins its two halves on li1 above the nfet row. `dx_t` crosses the
axis on N1 and `dx_f` on N2, so the nodes of the right half run on P, `n1`
runs on P and `m1` on N2. Two dummy links on `m1` and one on `dx_f` (left
half) bring the node capacitances close to their partners'. The A and B
pairs swap their li1 levels on the axis, so each rail spends half its
length on each level, and both A lines lie over the n-well while both B
lines lie over the substrate; a pair split across the well edge gave its
upper rail a larger coupling to VPB.

Extraction gives the capacitance table `doc/sc16_dpand2_1_captable.md`
(`make captable`).

## Results

The energy, hold and evaluation benches serve this cell from its
description (`doc/energy_bench.md`, `doc/hold_bench.md`), beside
`sky130_fd_sc_hd__and2_1` on the energy bench, whose single-rail inputs step
through the same 16 ordered transitions. Figures of the extracted cell are
from the sign-off run of commit 1ba524f. The schematic figures are from
`signoff sim signoff/sc16.toml energy --schematic` with the bench of the
same commit.

| figure | tt 25 C | ss 125 C | ff 125 C | limit |
|---|---|---|---|---|
| NED, extracted (%) | 2.48 | 2.37 | 2.48 | 3 |
| NSD, extracted (%) | 0.66 | 0.63 | 0.66 | 1 |
| input spread, extracted (%) | 2.31 | 2.27 | 2.30 | 1, missed |
| NED / NSD, schematic (%) | 0.04 / 0.01 | 0.06 / 0.02 | 0.13 / 0.04 | |
| input spread, schematic (%) | 0.64 | 0.45 | 0.53 | |
| energy per cycle (fJ) | 114.7 | 119.6 | 119.4 | |
| and2_1 NED / NSD, extracted (%) | 105.2 / 147.0 | 105.2 / 146.0 | 105.6 / 145.5 | |
| and2_1 energy per input step (fJ) | 10.3 | 10.4 | 10.4 | |
| E to X spread over the transitions (ps) | 23.8 | 38.6 | 24.4 | |

The input spread is missed. Within the early order at tt the drivers of the
four input rails spread by 2.2 fJ, against 114.7 fJ for the cell. The rails
of each pair are matched to 0.14 fF, and the drivers' mean charges differ by
0.09 fC on A and 0.13 fC on B, which points to the charge of each rail
depending on the other operand (review case E1) rather than to a skew of
one pin. Each A rail drives four gates, each B rail one, and every
met1 link crosses all four lines.

| hold and evaluation | figure | limit |
|---|---|---|
| recovery after the worst charge sharing, ff 125 C | 0 ps (held node never below 0.9 VDD) | at most 1 stage |
| lowest held node, ff 125 C (V) | 1.695 | |
| held output glitch, ff 125 C (V) | 0.0095 | |
| held node after a 500 ns evaluate phase, ff 125 C (V) | 1.796 | |
| E to the evaluating rail at 0.9 VDD, ss -40 C / ss 125 C (ns) | 0.500 / 0.545 | 1 |

Beside the kit cell, from `tclsh char/kit_report.tcl tt_025C_1v80` at
commit 1ba524f (tt, 100 ps input slew, 10 fF):

| figure | sc16_dpand2_1 | sky130_fd_sc_hd__and2_1 |
|---|---|---|
| width x height (um) | 12.42 x 5.44 | 2.30 x 2.72 |
| area (um2) | 67.56 | 6.26 |
| delay, rising rail (ps) | 298 (E to rail) | 189 (input to X) |
| delay, falling rail (ps) | 272 (E falling to spacer) | 213 (input to X) |
| energy per operation (fJ) | 115.7 (one cycle) | 10.0 (mean of 16 input steps) |

## Dual-rail zero

`tests/dpand2_zero.test` ties the cell as `a AND (NOT a)` and runs it on the
extraction at tt, 25 C, 1.8 V with 10 fF on each rail while a takes 0 and 1:
both rails stay low in every precharge, X_F rises and X_T stays low in every
evaluation. A planted tie that computes `a AND a` must fail the same check
in the cycles where a is 1.
