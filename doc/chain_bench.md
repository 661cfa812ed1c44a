# Evaluate-chain bench

`bench/chain.tcl` times the evaluate chain of the 4x4 block. It builds chains
of one, two and three `sc16_dpdly_1` stages, each stage followed by two
inverters that drive an evaluate line loaded as in the block, and it times
the adder's own sum and carry delays on the same lines. A row's carries
settle at `E(k) + ts + tc`, and the next row's carry is armed at
`E(k + 1) = E(k) + D`, so the block needs `D > ts + tc`. The bench gives D,
ts, tc and the margin `D - (ts + tc)` from one set of runs at the corners
tt 25 C, ss 125 C, ff 125 C and ss -40 C. The margin is a datasheet
figure. A negative margin is printed like any other, and the bench fails
only when it cannot measure. The figures are worked out by
`bench/chain_post.tcl` (package `chain`).

## Running

    tclsh bench/chain.tcl FOLDER ?WORKERS?

Each corner and chain length is one ngspice run in batch mode on one thread,
in its own folder `FOLDER/CORNER_chainN` (for example `tt_025C_chain2`) with
its deck, model header and log. The twelve runs are spread over WORKERS
ngspice processes at a time (one by default; `make chain` gives it one per
core), the longest chains first.
The bench writes `FOLDER/chain_table.md` with a table per corner and prints
five figures per corner on stdout, `chain_CORNER_d_rise_ps`, `_d_fall_ps`,
`_ts_ps`, `_tc_ps` and `_margin_ps`. On two workers the whole bench takes
about 3.5 minutes, and each ngspice process of a three-stage chain holds
about 1.6 GB.

The bench reads `build/extracted/sc16_dpdly_1.spice` and
`build/extracted/sc16_dpfa_1.spice`, written by `make extract`, and the
models from `libs.tech/combined/sky130.lib.spice` under `$PDK_ROOT`. It stops
with a message and a non-zero exit when a netlist is missing or has no
complete subcircuit, when ngspice fails, and when any measure, check, run or
corner is missing.

## Circuit

The chain input is an ideal source with 100 ps edges. It drives line 0
through the same two inverters as every stage, so that the first stage also
sees the edge of a loaded line. Stage k reads line k-1 at its far end and
drives line k through its two inverters.

| item | value |
|---|---|
| stage | `sc16_dpdly_1`, extracted |
| inverters | two `sc16_chain_inv` per stage, the stand-in described below |
| line | 110 um of wire, 30.8 fF and 98 ohm in four RC segments |
| line load | one extracted `sc16_dpfa_1` at the end of each segment, three on EC and one on ES (farthest) |
| next stage | E of the next `sc16_dpdly_1` at the far end of every line but the last |
| data rails of the load adders | each driven by an inverter of the adder's output size (pfet_01v8 1.0/0.15, nfet_01v8 0.42/0.15) from an ideal source, with 8.7 fF of row wire |
| timed outputs | 8.7 fF of row wire and the A or B pin of a receiver |
| other outputs | 8.7 fF of row wire and 12.9 fF for the pin of a receiver |
| supply | 1.8 V |

The load adders are extracted instances, so the EC and ES pins load the line
with the capacitance of their state, which depends on whether the network
below conducts. A receiver is another extracted adder, evaluated early with
its CI pair valid, whose A and B pins take the timed output pairs of one
line, two to a receiver. Outputs that are not timed carry the total of the
A_F pin in `doc/sc16_dpfa_1_captable.md` as a capacitor instead.

The inverters are `sc16_chain_inv` in `bench/chain_inverter.cdl`, a
schematic stand-in. It has the device sizes of `sky130_fd_sc_hd__inv_2` (two
pfet_01v8 1.0/0.15 and two nfet_01v8 0.65/0.15 in parallel), with the
standard-threshold pFETs of the library where the kit cell uses hvt ones.
`sc16_inv_2` is drawn with the same devices (`doc/sc16_inv_2.md`), but the
bench has not moved to its extraction yet, so the chain figures leave out
the inverter's own wiring (1.08 fF on A by its extraction).

### Wire estimate

A line runs along a row of the block and drops into the next row. Four
adders of the met2 layout (4 x 25.76 um) and one row height (5.44 um) gave
108.5 um, taken as 110 um. The li1 and met1 adder is 28.52 um wide, which
makes 119.5 um, and the bench keeps 110 um until the routed block gives the
real line. The wire is minimum met1, 0.14 um wide on the 0.34 um track pitch,
with neighbours on both sides. The kit's nominal figures for met1 (the
technology LEF `sky130_fd_sc_hd__nom.tlef` and the sidewall rule of the
Magic tech file) give per um of length:

| part | rule | aF/um |
|---|---|---|
| area | 25.78 aF/um2 x 0.14 um | 3.6 |
| fringe, both edges | 2 x 40.57 aF/um | 81.1 |
| neighbours, both sides | 2 x 44 / (0.20 + 0.25) | 195.6 |
| total | | 280 |

The line is therefore 30.8 fF, and with 0.125 ohm/sq it is 98 ohm. Fringe and
coupling are both counted in full, so this is an upper estimate. met2 on its
0.46 um pitch gives about 240 aF/um by the same rules. A row output runs one
adder width and one row height, 31 um, so it carries 8.7 fF. With the pins
of `doc/sc16_dpfa_1_captable.md` (EC 13.2 fF, ES 11.9 fF) a line carries
about 82 fF, and 95 fF with the next stage.

## Stimulus

A run is one cycle of 15.5 ns, starting 0.5 ns into the transient. The
operating point is the precharged state that every cycle starts from.

| time (ns) | event |
|---|---|
| 0.5 | every data pair of every load adder leaves the spacer, except the last pair of a carry-role adder |
| 1.0 | EC of the sum-role adders and EC, ES of the receivers rise (ideal) |
| 1.5 | chain input rises |
| 8.0 | last pair of each carry-role adder |
| 9.5 | ES of the carry-role adders rises (ideal) |
| 11.0 | chain input and the ideal evaluate edges fall, and the precharge ripples down the chain |
| 11.5 | data pairs back to the spacer |
| 16.0 | end |

Each line must be above 0.9 VDD when the last pairs arrive and below 0.1 VDD
at the end, at every corner. The cases are dealt out over the three runs of
a corner, shorter chains first. The nine sum-role adders cover all eight
combinations of A B CI, and the 27 carry-role adders cover all 24
combinations of data and last pair. The reader checks that every case has
a delay.

## Figures

All delays are taken between crossings of VDD/2, from ngspice `meas`
statements.

| figure | from | to | kept |
|---|---|---|---|
| D rise | line k-1 rising, far end | line k rising, far end | per stage, and the least over stages in the summary |
| D fall | line k-1 falling, far end | line k falling, far end | per stage, and the largest over stages in the summary |
| ts | ES pin of a sum-role adder rising | its rising sum rail | the largest over the corner |
| tc | last pair's rising rail, EC high since the line rose | the rising carry rail | the largest over the corner |
| margin | | | least D rise of any stage of any chain, minus (ts + tc) |

Every run is checked before its delays are read. At the end of the
evaluation the right rail of every output pair of every load adder must be
above 0.9 VDD and the other below 0.1 VDD, and at the end of the cycle both
must be below 0.1 VDD. Every line edge must fall inside its window, every
stage delay must be positive, and every timed rail must rise after its cause,
so a carry that fires before its last pair stops the bench. A failed,
missing or unreadable measure stops the bench as well.

The settings are reltol 1e-4 with steps of at most 0.1 ns. On the tt,
one-stage run, steps of at most 10 ps, or reltol 1e-5, moved D rise by at
most 3.3 ps, D fall by 2.4 ps, ts by 1.7 ps and tc by 0.5 ps.

## Results

From `make chain` (five workers, 169 s) on the li1 and met1 layout of
commit 211d8d6, on the extracted `sc16_dpdly_1` and `sc16_dpfa_1` of that
tree.

| stage, D rise / D fall (ps) | tt 25 C | ss 125 C | ff 125 C | ss -40 C |
|---|---|---|---|---|
| chain of 1, stage 1 | 1038.1 / 704.6 | 1304.1 / 923.1 | 912.1 / 562.2 | 1229.9 / 884.5 |
| chain of 2, stage 1 | 1073.3 / 722.5 | 1342.8 / 945.5 | 942.8 / 581.0 | 1272.4 / 903.5 |
| chain of 2, stage 2 | 1042.8 / 712.3 | 1306.2 / 930.2 | 913.3 / 572.4 | 1233.8 / 879.7 |
| chain of 3, stage 1 | 1076.3 / 722.7 | 1339.9 / 945.8 | 940.4 / 581.2 | 1272.7 / 903.6 |
| chain of 3, stage 2 | 1067.6 / 728.1 | 1340.9 / 952.2 | 936.4 / 593.6 | 1276.4 / 897.5 |
| chain of 3, stage 3 | 1039.4 / 718.6 | 1302.6 / 933.7 | 909.7 / 569.9 | 1235.2 / 894.6 |

| figure (ps) | tt 25 C | ss 125 C | ff 125 C | ss -40 C |
|---|---|---|---|---|
| least D rise | 1038.1 | 1302.6 | 909.7 | 1229.9 |
| largest D fall | 728.1 | 952.2 | 593.6 | 903.6 |
| ts | 432.9 | 554.0 | 388.0 | 517.9 |
| tc | 527.4 | 669.9 | 448.7 | 630.6 |
| margin D - (ts + tc) | 77.8 | 78.7 | 73.0 | 81.5 |

| slowest case | tt 25 C | ss 125 C | ff 125 C | ss -40 C |
|---|---|---|---|---|
| ts, A B CI | 010 | 011 | 011 | 111 |
| tc, A B CI and last pair | 111, CI | 001, CI | 001, CI | 111, CI |

The margin is 73 to 82 ps, 6 to 8 % of D, at every corner, and it is
least at ff 125 C. A stage whose line also drives the next stage is 33 to
42 ps slower than the last stage of a chain, whose line carries the four
load adders only, so the least D always comes from a last stage. The carry
is slowest with CI last at every corner, as in the evaluation bench.

Seven stages from EVAL to E7 take about 7.5 ns at tt and 9.35 ns at
ss 125 C with these lines, against the 10 ns half period of the fastest
clock, and the precharge takes about 5.1 ns and 6.6 ns to ripple through.
The lines E2 to E4 of the block evaluate the sums of one row and the carries
of the next, six pins, and E1 and E7 three, so the bench's four pins make
the inner lines a little light.

The met2 layout before this one (CI run of commit 0268eb1) gave a least D
rise of 1137.2, 1437.7, 997.8 and 1343.3 ps and margins of 105.4, 107.7,
94.0 and 124.4 ps at tt, ss 125 C, ff 125 C and ss -40 C.

On the met2 layout the same bench with the extracted adder wired as the stage (data rails on
the supplies, ES on its own CO_T, output S_F) in place of
`sc16_dpdly_1` gave a least D rise of 1123.0, 1417.5, 984.8 and 1332.0 ps at
tt, ss 125 C, ff 125 C and ss -40 C, 11 to 20 ps below the drawn stage,
with ts and tc within 4 ps of the table.

## Checks of the bench

`tests/chain.test` holds the tcltest cases of the reader and the deck
writer. The reader cases run on logs that the test writes in ngspice's
format.

- A margin of -1 ps and one of +1 ps are both printed, and neither stops
  the bench.
- The largest ts, the largest tc and the least stage delay are picked from
  unequal values given in both orders.
- A measure that is missing, failed, cut or not a number stops the bench,
  as does a run without a log.
- Wrong or unprecharged outputs, a line still rising at the last pairs or
  still high at the end, and a stage or carry ahead of its cause stop the
  bench.
- A missing corner, a missing chain and an uncovered case stop the bench.
- A missing or cut netlist stops the bench and the command line, with the
  path in the message.
- Each line of the deck carries three EC pins, one ES pin and the next
  stage, and the stand-in inverter has the device sizes of
  `sky130_fd_sc_hd__inv_2`.

Two cases run ngspice:

- A corner of the made-up process `nokit` must stop the bench with
  ngspice's error.
- `tests/cases/chain_stage_check.tcl` compares D of the one-stage chain at
  tt, 25 C with a second simulation, a deck of the extracted adder wired as
  the stage, driven by an ideal 100 ps edge, with the line as one 82 fF
  capacitor and timed by ngspice's own `meas`. On the met2 layout the bench
  gave 1138.3 ps and the second deck 1087.0 ps, a ratio of 1.047, and the
  test, which passes on the li1 and met1 layout too, accepts a ratio
  from 0.8 to 1.25, which catches a stage counted twice or half a line.
