# Hold and evaluation benches

`bench/hold.tcl` runs each precharge cell through every ordered pair of its
input combinations and reads back the dynamic nodes and output rails of every
cycle. The sign-off runs it twice, as the command benches `hold` (at ff,
125 C) and `eval` (at ss, -40 C and ss, 125 C), on the netlist that
`signoff extract` writes, which holds `sc16_dpfa_1` and `sc16_dpand2_1`. Each
cell is one ngspice session on one thread, and the cells run one after the
other. The waveforms are written with `wrdata`, one file per cell and data
order, and worked out by `bench/hold_post.tcl` (package `hold`).

## Cells

The bench takes what it knows of a cell from its description in
`char/cells/`: the data pairs, the evaluate pins, and the two functions of
each output pair, from which it finds the rail that rises for each
combination and so the rail and the dynamic node that are held. A function
pair that raises both rails or neither for some combination stops the bench.
The combinations are numbered with the first pair as the highest bit
(4A + 2B + CI for the adder).

The dynamic node of output rail `X_T` is the net `dx_t` of the cell
(`dco_t` for `CO_T`, `ds_t` for `S_T`). Magic keeps the layout's labels as
net names, so the bench looks for each of these nets among the device
terminals of the cell's subcircuit in the netlist and stops before any
simulation if one is missing, which means a missing label. It probes them as
`v(xORDER.dx_t)`.

A few settings are the bench's own and sit in `bench/hold.tcl`, keyed by
cell name: the cycle timing, the pairs that take a late order, and the stage
terms that the recovery is divided by. A cell that is not in that table is
not run, and a cell of the table that is missing from the netlist stops the
bench.

| cell | evaluate pins | data orders | stage |
|---|---|---|---|
| `sc16_dpfa_1` | EC (carry), ES (sum) | early, late A, late B, late CI | tc + ts |
| `sc16_dpand2_1` | E | early, late A, late B | tx |

## Stimulus

The cell is placed once for each data order, with its own inverter on every
input rail and 10 fF on every output rail. The evaluate pins are ideal
sources with 100 ps edges.

| item | short cycle | long cycle (hold only) |
|---|---|---|
| sequence | warm-up, then every ordered pair of combinations (de Bruijn, 64 for the adder, 16 for the AND) | warm-up, then each combination once |
| length | 6 ns | 1 us |
| spacer | 0.2 ns | 0.2 ns |
| pairs valid | 2.4 ns | 498.8 ns (adder), 499.4 ns (AND) |
| EC or E rises | 3.0 ns | 499.4 ns (adder), 500.0 ns (AND) |
| late pair | 3.15 ns | 150 ps after EC or E |
| ES rises | 3.6 ns | 500.0 ns |

In the long cycle the adder's sum and the AND stay in evaluation for 500 ns,
and the adder's carry for 500.6 ns. The input inverters (pfet_01v8 1.0/0.15,
nfet_01v8 0.65/0.15) pull their rails down to a separate low supply. It is
0.36 V in the hold bench, so every rail of the off network sits at 0.36 V,
and 0 V in the evaluation bench.

## Figures

In each cycle the held node of a pair is the dynamic node whose rail stays
low (`dco_f` when the carry is 1, `dx_t` whenever A B is not 1 1), and its
window runs from the evaluate edge to the end of the cycle. A dip of the held
node below 0.9 VDD is timed from the latest disturbing edge before it (the
evaluate edge, or the late pair's rising rail for an output whose evaluate
pin rises before it) to the node's return above 0.9 VDD. A node still below
0.9 VDD at the end of its window stops the bench with an error, so a node
that never recovers is never read as a small figure.

Every figure is printed with the cell's short name in front (`dpfa_`,
`dpand2_`).

| figure | bench | meaning |
|---|---|---|
| `recovery_over_stage` | hold | longest recovery over every held node and cycle, divided by the stage time of the same run |
| `output_glitch_v` | hold | highest level of a held output rail in its window |
| `held_end_v` | hold | lowest held node at the end of a long cycle |
| `lowest_held_v` | hold | lowest level of any held node |
| `recovery_ps` | hold | the longest recovery itself |
| `delay_ns` | eval | slowest evaluation: the evaluate pin or the late pair, whichever rises last, at half the supply, to the evaluating rail at 0.9 VDD |
| `tc_ps` (adder) | both | slowest late pair's rising rail to its carry rail, both at half the supply |
| `ts_ps` (adder) | both | slowest ES to its sum rail, both at half the supply |
| `tx_ps` (AND) | both | slowest E to its rising rail in the early order, both at half the supply |

The stage time is tc + ts for the adder, the carry and the sum of one chain
stage, and tx for the AND, whose one stage is its own evaluation from E. The
run folder also holds `hold_table.md` or `eval_table.md`, with the worst
cycle of each dynamic node of each cell. A cycle in which both rails of a
pair rise, or the evaluating rail never reaches its level, stops the bench.

## Results

The figures of `sc16_dpand2_1` come from four runs, on the extracted layout
and, for comparison, on the schematic (`cdl/`):

- hold: `signoff sim signoff/sc16.toml hold --corner ff_125C_1v80`, and the
  same with `--schematic`
- eval: `signoff sim signoff/sc16.toml eval --corner ss_125C_1v80`, and the
  same with `--schematic`, each at -40 C and 125 C

| figure | bench | extracted | schematic | limit |
|---|---|---|---|---|
| `dpand2_recovery_over_stage` | hold, ff 125 C | 0 | 0 | at most 1 |
| `dpand2_recovery_ps` | hold, ff 125 C | 0 ps | 0 ps | |
| `dpand2_tx_ps` | hold, ff 125 C | 257.3 ps | 174.6 ps | |
| `dpand2_lowest_held_v` | hold, ff 125 C | 1.6946 V | 1.7953 V | |
| `dpand2_output_glitch_v` | hold, ff 125 C | 0.0095 V | 0.0070 V | |
| `dpand2_held_end_v` | hold, ff 125 C | 1.7963 V | 1.7963 V | |
| `dpand2_delay_ns` | eval, ss -40 C | 0.5001 ns | 0.3475 ns | at most 1 ns |
| `dpand2_delay_ns` | eval, ss 125 C | 0.5449 ns | 0.3581 ns | at most 1 ns |
| `dpand2_tx_ps` | eval, ss -40 C | 342.95 ps | 224.72 ps | |
| `dpand2_tx_ps` | eval, ss 125 C | 378.18 ps | 243.5 ps | |

On the extracted cell the held node dips at worst to 1.695 V (`dx_f`, 10 to
11 in the early order), still inside the 0.9 VDD band, so there is no
recovery to time. The schematic, without wiring, dips only to 1.795 V.

The same runs give the adder's figures as before the AND was added. On the
extracted adder these are 0.0087 V, 1.7946 V, 1.7814 V, tc 371.76 ps and ts
297.97 ps in the hold run, and 0.686 ns and 0.745 ns in the eval run, as in
`doc/sc16_dpfa_1.md`. On the schematic the hold and 125 C eval figures were
also compared with the earlier bench on the same models, whose decks for the
adder differ only in their title and file names, and they are equal.

## Checks of the bench

`tests/hold.test` holds the tcltest cases of the reader: dips just inside
and just past the 0.9 VDD band, recoveries just inside and just past the
stage time of each cell, a held rail just under and just over half the
supply, picks of the worst cycle and of the slowest stage term in both
orders, a node that never recovers, a description whose functions raise both
rails or neither, a netlist without a dynamic node's label, and missing,
cut, garbled and backwards waveform files. Three cases run ngspice:

- `tests/cases/hold_keeper_recovery.tcl` draws 4 fC off a held node (the
  keeper, the output inverter and the `dco_f` capacitance of
  `doc/sc16_dpfa_1_captable.md`) in 20 ps at ff, 125 C and compares the
  recovery that the reader measures with a hand integration of C dV / I over
  the keeper's DC current. They agree within 13 % (196.9 ps against
  224.8 ps), and the test accepts a ratio from 0.75 to 1.33.
- `tests/cases/hold_eval_meas.tcl` runs the evaluation deck on both
  schematics for a few cycles and compares each delay to half the supply
  and to 0.9 VDD (48 for the adder, 24 for the AND) with ngspice's own
  `meas` statement on the same transient. They agree within 0.001 ps.
- `tests/cases/hold_dpand2_stage.tcl` checks tx, which no row judges
  directly, against a second simulation. A plain deck of its own holds the
  AND's data at fixed levels, one instance per combination, and measures E to
  the rising rail at half the supply. At tt, 25 C on the schematic the bench
  gives 194.0 ps and the plain deck 193.8 ps, and the test accepts a ratio
  from 0.9 to 1.1, so a factor of 2, the wrong rail or the wrong edge of E
  fails.

## Constant zero

The architecture takes `sc16_dpand2_1` as a dual-rail constant zero by tying
it to compute a AND (NOT a):

| pin | net |
|---|---|
| A_T, B_F | a_t |
| A_F, B_T | a_f |

`tests/dpand2_zero.test` shows it on the extracted cell at tt, 25 C, 1.8 V
with 10 fF on each rail. One ngspice run steps a through 0, 0, 1, 1, 0 in
4 ns cycles (E rises at 2 ns, a's rail at 1 ns, both rails back to 0 at
0.2 ns). In every cycle both output rails must stay below 0.1 VDD from
0.5 ns into the precharge until E rises, X_T must stay below 0.1 VDD through
the evaluation, and X_F must be above 0.9 VDD at its end. The planted case
swaps the B tie, so the cell computes a AND a, and the checker must report
X_T high and X_F low in the two cycles with a = 1. The test fails when the
extracted netlist or ngspice is missing.
