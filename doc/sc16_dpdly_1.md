# sc16_dpdly_1

`sc16_dpdly_1` is one stage of the evaluate chain of the multiplier. It is
the `sc16_dpfa_1` circuit, every device kept, with its data rails tied inside
the cell to A B CI = 1 1 0. The stage input E drives the carry evaluate EC,
the carry rail that rises (CO_T) drives the sum evaluate ES, and the sum rail
that rises (S_F) is the output Z. A rising E therefore passes one carry
evaluation and one sum evaluation of the row cells' own devices before Z
rises, and a falling E precharges the carry and then the sum, so Z falls
after E in chain order. The delay tracks the adder at every corner and needs
no sizing of its own.

## Function

| E | Z |
|---|---|
| low | low, after the precharge ripple |
| high | high, after a carry and a sum evaluation |

Logically the stage is a buffer. Its Liberty (`lib/`) has one combinational
positive-unate arc from E to Z, whose rising edge is the evaluation path and
whose falling edge is the precharge ripple, and its Verilog model is
`assign Z = E` with those two delays. EVAL must be low at power-up, like
every evaluate line of the block.

## Pins

| pin | direction | function |
|---|---|---|
| E | input | evaluate line in |
| Z | output | evaluate line out, to the line drivers |
| VPWR, VGND | supply | 1.8 V and ground rails |
| VPB, VNB | bias | n-well and substrate, tied by `sc16_tap_1` |

## Circuit and layout

The schematic `cdl/sc16_dpdly_1.cdl` includes the adder's schematic and
instantiates it once with the ties. The layout is drawn from the adder's
network (`mag/draw/adder.tcl`) by the row-cell generator
(`tech/magic/dualrail.tcl`), called from `mag/draw/sc16_dpdly_1.tcl`
with the pins E and Z, the six ties and one join, so any change to the adder
reaches the stage on the next `make draw`. A line tied to VPWR is strapped
to the rail by met1 in a column that is free of other met1 from the line to
the rail. A line tied to VGND is tied through the poly of one of its gates,
which runs down past the nfet row to a contact on the VGND rail, as the gate
of the off device of `dc0` does. The CO_T column rises to the P track, runs
along it over the sum block's right edge and comes down onto the ES line,
which is carried on li1 from its last gate to that point. The unused output
rails CO_F and S_T keep their stubs but have no pin.

With the inputs tied, CO_F and S_T never leave the low level, so a load on
them would change neither the delay nor the supply current, and the stage
adds none. The carry rail that moves (CO_T) drives the stage's own sum
evaluate line, 10.2 fF at tt by the adder's Liberty, where a carry in the
row drives one adder data input of 7.9 to 9.1 fF plus its route.

### Choice of the tied combination

The eight combinations were run on the extracted adder wired as the stage
(`doc/study/stage_ties.tcl`, table in `doc/study/README.md`). On the li1 and
met1 layout 1 1 0 is the slowest at tt, ss 125 C and ff 125 C (742.4,
979.1 and 656.8 ps from E to Z), and at ss -40 C 1 1 1 leads it by 1.7 ps.
On the met2 layout 0 0 1 and 1 1 0 were the slowest and equal, the mirror
symmetry of the adder making each combination and its complement equal, and
1 1 0 was taken of the two.

## Figures

Delays are timed at 50 % with 10 fF on the output. The first two rows are
read from the committed Liberty (`char/char.tcl` on the extracted netlist) at
a 100 ps input slew (20 to 80 %). The next two come from
`doc/study/stage_ties.tcl` on the extraction of commit edf53c5, with a 100 ps
ramp from 0 to 100 %, and add ss -40 C. Beside them is the slowest
input-to-COUT delay plus the slowest input-to-SUM delay of
`sky130_fd_sc_hd__fa_1` at a 100 ps slew and 10 fF, each the worse of its
rising and falling edge, from the datasheet run of `char/datasheet.tcl` on
the kit cell's extraction (`doc/sc16_dpfa_1_datasheet.md`, commit 8c36784).

| figure | tt 25 C | ss 125 C | ff 125 C | ss -40 C |
|---|---|---|---|---|
| E rise to Z rise, Liberty (ps) | 761 | 1000 | 676 | |
| E fall to Z fall, Liberty (ps) | 509 | 662 | 400 | |
| E rise to Z rise, study run (ps) | 753 | 994 | 667 | 871 |
| E fall to Z fall, study run (ps) | 492 | 647 | 388 | 633 |
| fa_1 carry plus sum (ps) | 1169 | 1492 | 869 | |
| E capacitance, Liberty (fF) | 12.1 | 12.2 | 12.8 | |

At tt the stage's rising delay is 35 % shorter than a carry plus a sum of
fa_1 at the same slew and load, and 22 % shorter at ff 125 C.

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| sc16_dpdly_1 | 28.520 | 5.440 | 155.15 |
| sky130_fd_sc_hd__fa_1 | 7.360 | 2.720 | 20.02 |

The stage has the adder's outline, 7.8 times the area of fa_1.

## In the chain

In the block each stage drives its evaluate line through two inverters. The
chain bench (`bench/chain.tcl`, `doc/chain_bench.md`) times one, two and
three stages on lines of four extracted adders and 110 um of wire, beside
the adder's slowest sum delay ts and slowest data-to-carry delay tc on the
same lines. D is the least stage delay from line to line, and the margin
D - (ts + tc) is the time by which a line rises after the carries it waits
for have settled. The figures are from `make chain` on the li1 and met1
layout (commit 211d8d6, eight-core machine).

| figure (ps) | tt 25 C | ss 125 C | ff 125 C | ss -40 C |
|---|---|---|---|---|
| D, line rise to next line rise | 1038.1 | 1302.6 | 909.7 | 1229.9 |
| D, line fall to next line fall, largest | 728.1 | 952.2 | 593.6 | 903.6 |
| ts | 432.9 | 554.0 | 388.0 | 517.9 |
| tc | 527.4 | 669.9 | 448.7 | 630.6 |
| D - (ts + tc) | 77.8 | 78.7 | 73.0 | 81.5 |

The margin is positive at every corner, 73 to 82 ps or 6 to 8 % of D,
because the two line inverters come on top of a carry and a sum evaluation
of the row cells' own devices. The inverters are a stand-in of the size of
`sky130_fd_sc_hd__inv_2` until `sc16_inv_2` exists.
