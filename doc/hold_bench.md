# Hold and evaluation benches

`bench/hold.tcl` runs the extracted `sc16_dpfa_1` through the 64 ordered input
transitions and reads back the dynamic nodes and output rails of every cycle.
The sign-off runs it twice, as the command benches `hold` (at ff, 125 C) and
`eval` (at ss, -40 C and ss, 125 C), on the netlist that `signoff extract`
writes. Each run is one ngspice session on one thread. The waveforms are
written with `wrdata`, one file per data order, and worked out by
`bench/hold_post.tcl` (package `hold`).

## Stimulus

The cell is placed four times, once for each data order of the energy bench
(review case C2), with its own inverter on every input rail and 10 fF on every
output rail. EC and ES are ideal sources with 100 ps edges.

| item | short cycle | long cycle (hold only) |
|---|---|---|
| sequence | warm-up, then all 64 ordered pairs (de Bruijn, as in the energy bench) | warm-up, then each of the eight combinations once |
| length | 6 ns | 1 us |
| spacer | 0.2 ns | 0.2 ns |
| pairs valid | 2.4 ns | 498.8 ns |
| EC rises | 3.0 ns | 499.4 ns |
| late pair | 3.15 ns | 499.55 ns |
| ES rises | 3.6 ns | 500.0 ns |

In the long cycle the sum stays in evaluation for 500 ns and the carry for
500.6 ns. The input inverters (pfet_01v8 1.0/0.15, nfet_01v8 0.65/0.15) pull
their rails down to a separate low supply. It is 0.36 V in the hold bench,
so every rail of the off network sits at 0.36 V, and 0 V in the evaluation
bench.

## Figures

In each cycle the held node of a pair is the dynamic node whose rail stays
low (`dco_f` when the carry is 1, and so on), and its window runs from the
evaluate edge to the end of the cycle. A dip of the held node below 0.9 VDD
is timed from the latest disturbing edge before it (the evaluate edge, or the
late pair's rising rail for the carry) to the node's return above 0.9 VDD. A
node still below 0.9 VDD at the end of its window stops the bench with an
error, so a node that never recovers is never read as a small figure.

| figure | bench | meaning |
|---|---|---|
| `dpfa_recovery_over_stage` | hold | longest recovery over every held node and cycle, divided by tc + ts of the same run |
| `dpfa_output_glitch_v` | hold | highest level of a held output rail in its window |
| `dpfa_held_end_v` | hold | lowest held node at the end of a long cycle |
| `dpfa_lowest_held_v` | hold | lowest level of any held node |
| `dpfa_tc_ps` | both | slowest late pair's rising rail to its carry rail, both at half the supply |
| `dpfa_ts_ps` | both | slowest ES to its sum rail, both at half the supply |
| `dpfa_delay_ns` | eval | slowest evaluation: EC, ES or the late pair, whichever rises last, at half the supply, to the evaluating rail at 0.9 VDD |

The run folder also holds `hold_table.md` or `eval_table.md`, with the worst
cycle of each dynamic node. A cycle in which both rails of a pair rise, or
the evaluating rail never reaches its level, stops the bench.

## Checks of the bench

`tests/hold.test` holds the tcltest cases of the reader: dips just inside
and just past the 0.9 VDD band, recoveries just inside and just past the
stage time, a held rail just under and just over half the supply, picks of
the worst cycle in both orders, a node that never recovers, and missing,
cut, garbled and backwards waveform files. Two cases run ngspice:

- `tests/cases/hold_keeper_recovery.tcl` draws 4 fC off a held node (the
  keeper, the output inverter and the `dco_f` capacitance of
  `doc/sc16_dpfa_1_captable.md`) in 20 ps at ff, 125 C and compares the
  recovery that the reader measures with a hand integration of C dV / I over
  the keeper's DC current. They agree within 13 % (196.9 ps against
  224.8 ps), and the test accepts a ratio from 0.75 to 1.33.
- `tests/cases/hold_eval_meas.tcl` runs the evaluation deck on the schematic
  for three cycles and compares each of the 24 delays with ngspice's own
  `meas` statement on the same transient. They agree within 0.001 ps.
