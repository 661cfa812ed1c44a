# Characterisation

Every cell is characterised from the netlist that `signoff extract` writes
(`build/extracted/CELL.spice`), with the kit's combined models, by
`char/char.tcl`. The cell itself is known to the characteriser only through
its description in `char/cells/CELL.tcl`: its rail pairs, its evaluate pins,
and the function of each output rail in terms of the data rails. A static
cell lists its inputs instead, with the function of each output in terms of
them. The same description drives the Verilog writer and the tests, so a new
cell adds a description and its tests and nothing else.

## Liberty form of a dual-rail precharge cell

EC and ES are clock pins. Each output rail has the function of its network
gated by its own evaluate pin (`CO_T : "EC & (...)"`), and three kinds of arc.

| arc | related pin | Liberty | tables |
|---|---|---|---|
| evaluate | the rail's evaluate pin, rising | `timing_type : rising_edge` | cell_rise, rise_transition |
| precharge reset | the rail's evaluate pin, falling | `timing_type : falling_edge` | cell_fall, fall_transition |
| data | each data rail whose rise can raise the output | `positive_unate`, `combinational` | cell_rise, rise_transition |

A data arc has no fall tables, because a precharge output never falls with
its data. The data arcs are needed in the block, where row k+1's carry is
armed by the same line that evaluates row k's sums (design review R4), so the
carry often fires on its last data pair and not on EC. Every data rail has a
`setup_rising` to each evaluate pin whose outputs read it. The setup is the
data-to-edge time at which the evaluate delay is pushed out by 10 %. It is
negative over most of the table, because a data rail arriving shortly after
the edge only adds its own short path.

Tables are 5 x 5, input transition by load, with transitions of 20, 50, 100,
250 and 600 ps (20 to 80 %) and loads of 2, 5, 10, 20 and 40 fF on every
output. Every pin carries the last index as its limit (`max_transition`
0.6 ns, `max_capacitance` 40 fF), so OpenSTA reports a point past the tables
instead of extrapolating. Setup tables are 5 x 5 over the data and the evaluate transition at
10 fF. Internal power is the supply energy of each arc, less the load's CV2
where the output rises and less leakage. The input pins carry the energy of
a toggle in precharge. Leakage is the mean over the DC operating points of
every data word in precharge and every valid word evaluated.

The sign-off configuration states, for `sc16_dpfa_1`:

    legal = "!(A_T & A_F) & !(B_T & B_F) & !(CI_T & CI_F)"
    precharge = "!EC & !ES"

`legal` only forbids a pair at 1 and 1, so EC low with ES high is a legal
state, as R4 requires. The precharge expression says that inputs move freely
only while both evaluate pins are low and only rise while either is high. In
the block a pair also returns to the spacer while the evaluate pin that reads
it is still high (CI while EC is high, A and B while ES is high), and the
output holds. No precharge expression states that, because `!EC` alone lets
the logic check move a pair from one valid value to the other during ES,
which never happens in the block and leaves both sum rails half high. We
check that order ourselves: `tests/char.test` runs the extracted cell through
the block's precharge ripple in ngspice and the Verilog model through the same
steps in Icarus, and both must hold the carry and the sum until their own
evaluate pin falls.

## Liberty form of a static cell

A static cell (`kind static`) is plain combinational logic, such as the delay
stage `sc16_dpdly_1` (`Z : "E"`). An input has an arc to an output when some
level of the other inputs lets the output follow it, and the arc's
`timing_sense` follows from the function: `positive_unate`, `negative_unate`,
or `non_unate` where the output moves both ways with the input (an XOR).

| group | content |
|---|---|
| input pin | capacitance, rise and fall capacitance, `max_transition`, no internal power |
| `timing ()` per arc | related pin, `timing_sense`, `timing_type : combinational`, cell_rise, cell_fall, rise_transition, fall_transition |
| `internal_power ()` per related pin | rise_power and fall_power, named by the output edge |
| `leakage_power ()` | one per input word, with its `when`, and `cell_leakage_power` as their mean |

Tables, template and limits are those of the precharge cells. An arc is run
as one toggle, in which the input rises and falls once and the output
follows both ways, and the output must settle before the next input edge as
well as at the end of the run. Every arc is run in every side state at
every point of its tables. At each point the state with the slowest output
rise gives the rise delay and transition, and the state with the slowest
fall gives the fall delay and transition, so a non-unate arc can take the
two from different states. The energy tables come from the states that are
slowest at the middle point, as for the precharge cells.
The energy of an edge is the VPWR charge from the input edge to the next
one, less the leakage of the settled state and, for a rising output, less
the load's CV2. An input's capacitance is the mean over the side states in
which it moves an output, and leakage is the DC operating point of every
input word.

The Verilog model of a static cell assigns the function to each output and
gives each arc one path, `(E => Z) = (rise, fall)`, from cell_rise and
cell_fall of the typical Liberty at the same point. The writer stops if
the Liberty's `timing_sense` of an arc is not that of the function.

The static tables are checked against the kit's own Liberty. `tests/char.test`
characterises the extracted `sky130_fd_sc_hd__buf_2` and
`sky130_fd_sc_hd__inv_2` at tt and looks up both Liberty files at 50 ps and
5 fF, 100 ps and 10 fF, and 250 ps and 20 fF. Every ratio must lie between
0.85 and 1.2. A swap of rise and fall puts at least one ratio of each cell
outside that range. The ratios below, ours over the kit's, are from the
characteriser's runs at tt on both `signoff extract` netlists, the same runs
the test makes, with three workers.

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| buf_2 | 1.00 to 1.02 | 1.07 to 1.11 | 1.11 | 1.03 to 1.11 |
| inv_2 | 1.09 to 1.13 | 0.99 to 1.04 | 1.07 to 1.17 | 1.02 to 1.04 |

## The AND and the line inverter

`sc16_dpand2_1` is a dual-rail AND with one evaluate pin, E. Its Liberty and
Verilog take the form of the adder above with E as the only clock. X_T reads
only the true rails, so it has data arcs from A_T and B_T, while X_F has
them from all four rails. Every rail has a setup to E. The sign-off
configuration states `legal = "!(A_T & A_F) & !(B_T & B_F)"` and
`precharge = "!E"`.

| output | function in Liberty | arcs |
|---|---|---|
| X_T | `E & (A_T & B_T)` | E rising_edge, E falling_edge, A_T, B_T |
| X_F | `E & ((A_F & (B_T \| B_F)) \| (A_T & B_F))` | E rising_edge, E falling_edge, A_T, A_F, B_T, B_F |

`sc16_inv_2` is a static inverter (`Y : "!A"`, one negative-unate arc) that
drives one evaluate line of the 4x4 block. The line is about 82 to 95 fF
(see "Evaluate-chain bench", section "Circuit"), well past the library's
40 fF axis. A description can therefore give a load axis of its own, such as
`loads {0.002 0.005 0.01 0.05 0.12}`. It must have five rising points with
10 fF in the middle, so that the Verilog look-up stays on a grid point. The
cell is then run on that axis, each of its tables carries its own `index_1`
and `index_2`, and `max_capacitance` is the last point. The description of `sc16_inv_2` gives that axis, so its tables and
its `max_capacitance` run to 120 fF and a full line lies inside them.

While a layout is still being drawn, the characteriser can be run on a
stand-in netlist made from the schematic:

    tclsh char/char.tcl -netlists DIR -runs DIR -lef DIR tt_025C_1v80 OUT.lib sc16_inv_2

The area comes from `lef/CELL.lef`, or from `build/lef/CELL.lef` for a cell
whose LEF is not committed yet.

### Beside the kit

`tclsh char/kit_report.tcl CORNER` runs both new cells and their kit cells
(`sky130_fd_sc_hd__and2_1` and `sky130_fd_sc_hd__inv_2`, described in
`char/compare/`) on their `signoff extract` netlists and prints one table per
pair. It uses the characteriser's own runs at 100 ps input slew, and takes
the slowest side state of each kind of arc.

| figure | how it is taken |
|---|---|
| area | LEF size, ours from `build/lef` (else `lef/`), the kit's from its LEF |
| delay of sc16_dpand2_1 | E rising to the rail at 50 %, slowest word of both rails, 10 fF; reset is E falling to the rail low |
| delay of a static cell | input to output at 50 %, slowest arc and side state, at 10 fF and for the inverters also at 95 fF |
| input capacitance | charge over swing of a rise and a fall of the pin, the mean of both |
| energy per operation | VPWR charge over a 4 ns window times VDD, load included, input sources not counted |

An operation of `sc16_dpand2_1` is one evaluation and one precharge, with the
data valid 0.6 ns before E, and the figure is the mean over the four valid
words. The kit's AND is stepped through every ordered pair of its four input
words, so the figure is the mean energy per input step, in which its output
switches in only 6 of 16 steps. The inverters are given the energy of one
rise and one fall of A, which is what a line costs in every cycle of the
block.

The figures below are from `CHAR_WORKERS=3 tclsh char/kit_report.tcl
tt_025C_1v80` on the extractions of the first drawn layouts of both cells,
and the report gave the same figures at commit 1ba524f.

| figure at tt 25 C | sc16_dpand2_1 | sky130_fd_sc_hd__and2_1 |
|---|---|---|
| area (um2) | 67.56 (12.42 x 5.44) | 6.26 (2.30 x 2.72) |
| delay at 10 fF, rising output (ps) | 298, E to rail | 189, A or B to X |
| delay at 10 fF, falling output (ps) | 272, E to spacer | 213, A or B to X |
| energy per operation at 10 fF (fJ) | 115.7 | 10.0 |

| figure at tt 25 C | sc16_inv_2 | sky130_fd_sc_hd__inv_2 |
|---|---|---|
| area (um2) | 12.51 (2.30 x 5.44) | 3.75 (1.38 x 2.72) |
| A to Y rise, fall at 10 fF (ps) | 81, 59 | 96, 56 |
| A to Y rise, fall at 95 fF (ps) | 316, 200 | 412, 198 |
| input capacitance of A (fF) | 5.35 | 4.68 |
| energy per rise and fall of A at 10 fF (fJ) | 45.2 | 41.0 |
| energy per rise and fall of A at 95 fF (fJ) | 322.4 | 318.4 |

Our inverter rises faster than the kit's because its pFETs are of the
standard threshold where the kit's are hvt. Most of the energy of either
inverter at the line load is the line's own CV2 (308 fJ at 95 fF).

Each kind of figure that the sign-off does not simulate again is checked in
`tests/char.test`:

- The input capacitance of `sc16_inv_2` is compared with a hand figure, its
  gate area under the oxide of the kit's `models_fet.spice` (toxe of 4.148
  and 4.23 nm, 4.07 fF) plus the extraction's wire capacitors on A, the one
  to Y counted twice. It must lie within 0.85 to 1.25 of it.
- Its rise, fall and energy at 95 fF are compared with a deck of the test's
  own, timed and integrated by ngspice's `meas`, within 3 %.
- The energy per operation of `sc16_dpand2_1` is compared the same way over
  its four words, within 3 %, and must exceed the load's CV2 of 32.4 fJ.
- The delays of `sky130_fd_sc_hd__and2_1` are compared with the kit's own
  Liberty at the same point, within 0.85 to 1.2.
- The setups of A_T and B_F to E, which the arcs check notes as not
  simulated, are compared with decks of their own as for the adder. With the
  rail at the setup of the built Liberty (`build/lib`), the evaluate delay of
  the worst state must be pushed out by 8 to 12 %.

## How a corner is run

Each corner runs `ngspice` in pipe mode, one per core, each in its own folder
under `build/char/CORNER/CELL/`, so the models load once per worker. The runs
of a step are dealt out to the workers in turn, and the waves come back as
`wrdata` files.

1. Tables. Every arc is run at all 25 points in every side state that makes
   it switch, with the other evaluate pin as one more side input. At each
   point the state with the slowest delay gives the delay, and the same run
   gives the transition. The slowest state can change across a table (the
   carry's data arcs from CI at ss 125 C are slowest with A and B unequal at
   10 fF and with A and B equal at 40 fF), so no single state serves a whole
   table. The energy table is that of the state that is slowest at the
   middle point. The states' energies differ by up to eight times, because
   a data rail that completes the inputs fires the sum as well as the carry
   when both evaluate pins are high, and a table that jumped between them
   wherever the slowest state changes would describe no real operation. The
   evaluate pin rises and falls once in each run of an evaluate arc, with
   the table's transition both ways, so that run also gives the precharge
   reset. Capacitance and leakage runs share this step.
2. Setup. For each data rail and evaluate pin, each output takes the state
   in which its data arc is slowest at the middle point, and the output with
   the longest setup there sets the table. Each point starts from the evaluate delay with the
   data 1.5 ns early and the data-arc delay, then takes secant steps until
   the delay is within 0.5 ps of the target or the target is bracketed within
   0.5 ps, eight steps at most. A point that is not found stops the run.

Every run starts from the operating point of its initial levels. Evaluate
pins that are high in a state rise first, so inner nodes start precharged. A
run whose output does not settle within 10 % of its rail, a missing or cut
wave file, or a crossing that never comes stops the characterisation.

## Verilog model

`char/verilog.tcl` writes `verilog/CELL.v` from the typical Liberty. Each
output rail is a register that is cleared while its evaluate pin is low and
set once its function is true while the evaluate pin is high, so it holds
when the data return to the spacer. The specify block takes every delay and
setup from the Liberty at 100 ps and 10 fF. The data paths are written as
`posedge` paths. A simulator takes the shortest of the paths whose inputs
change in the same step, and a plain data path would otherwise lend its delay
to the precharge reset when the rails fall with EC. Icarus needs `-gspecify`
to use the specify block.

## What the sign-off does not simulate

The arcs check notes the setups as not simulated, since its input sequences
never show them (`signoff run`, arcs, tt, ss and ff). `tests/char.test`
compares the setup of A_T to EC and to ES at tt against a simulation of its
own: with A_T at the Liberty setup before the edge, the worst state must be
pushed out by 8 to 12 %. The energy check compares each pin's evaluate and
precharge energy but not the energy of the data arcs, so the same file
compares the energy of A_T to CO_T at 100 ps and 10 fF with a second
simulation in the slowest state, within 15 %.

The arcs check judges each table at one grid point. `tests/char_tables.test`
runs the carry's data arcs from CI_T and CI_F at the four corners of the tt
and ss 125 C tables, each in all six of its side states, in a deck of its
own (its own time step, ngspice's `meas`, one ngspice session per corner).
The slowest state's delay and rise transition must agree with the committed
Liberty within 5 % or 2 ps. These arcs were chosen because their slowest
state changes across the table. On the Liberty written with one state per
table, chosen at the middle point, the test failed on the rise transition
at 2 fF at tt (118.8 ps simulated against 135.0 ps) and at 40 fF at ss
125 C (502.2 ps against 474.8 ps).

## Results

The run below is `.ci/run` on a fresh clone of commit 7e29b12 with an empty
HOME, under `taskset -c 0,1`, so the characteriser ran two workers.

| corner | characterisation of sc16_dpfa_1 | logic | liberty | arcs |
|---|---|---|---|---|
| tt 25 C | 147 s | pass | pass | pass |
| ss 125 C | 149 s | pass | pass | pass |
| ff 125 C | 198 s | pass | pass | pass |

Logic passes 25 of 25 items, liberty 37 of 37 and arcs 255 of 255 over the
three corners, for both cells. `sc16_tap_1` has no output, so logic and arcs
have nothing to simulate for it, and its Liberty is checked for pins and area.
The fault with S_T and S_F crossed in both the schematic and the layout passes
LVS and is caught by logic (37 of 249 steps differ at tt). The whole CI run
took 23 min 16 s, of which `make test` took 1395 s.

With `sc16_dpdly_1` in the library (`.ci/run` on a fresh clone of commit
0268eb1, same conditions), the stage took 9, 11 and 6 s at tt, ss 125 C and
ff 125 C, beside 180, 174 and 162 s for sc16_dpfa_1. Logic passes 31 of 31
items, liberty 53 of 53 and arcs 282 of 282 for the three cells.

With `sc16_dpand2_1` and `sc16_inv_2` added, `make lib verilog
CHAR_WORKERS=3` took 14 min 36 s on a shared eight-core machine, with other
jobs running beside it. The new cells took 32, 34 and 53 s (dpand2) and 10,
11 and 12 s (inverter) at tt, ss 125 C and ff 125 C, beside 204, 192 and
277 s for `sc16_dpfa_1`. The sign-off's logic, liberty and arcs checks were
run once on those files, through a copy of the configuration that names
`build/lib` and `build/verilog` in place of `lib/` and `verilog/`. Logic
passed 49 of 49 items, liberty 85 of 85 and arcs 408 of 408 for the five
cells, and the arcs check noted the setups of both precharge cells as not
simulated. The whole sign-off was not run.

With every side state run at every point of the tables (commit c85960c),
the characterisation of `sc16_dpfa_1` makes 3200 table runs a corner, 800
runs of the evaluate pins, each of which gives an evaluate arc and a
precharge reset, and 2400 data runs, where the state search at the middle
point and the tables made 960 before. `tclsh char/char.tcl` with two
workers per corner, the three corners side by side on six cores of an
eight-core machine, took 562, 542 and 607 s for the adder at tt, ss 125 C
and ff 125 C, and 625, 605 and 670 s for all five cells. Against the
Liberty it replaced, every table agrees at the middle point (one value of
462 differs, by 1 in its sixth digit), so the Verilog models and the
datasheet delays, which are read there, did not change. Off the middle
point the rise transitions of the carry's data arcs from CI moved by up to
12.7 % (tt), 10.7 % (ss 125 C) and 10.0 % (ff 125 C), their delays by up to
3.5 %, and the evaluate arcs' rise transitions by up to 4.4 %. On those
files `signoff run signoff/sc16.toml --only logic,liberty,arcs,rebuilt`
passed logic in 49 of 49 items, liberty in 85 of 85, arcs in 414 of 414
and rebuilt in 19 of 19.
