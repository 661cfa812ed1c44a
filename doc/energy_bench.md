# Energy bench

`bench/energy.tcl` measures how much the supply energy of our dual-rail cells
depends on their data, each beside a kit cell of the same function on the
same stimulus: `sc16_dpfa_1` beside `sky130_fd_sc_hd__fa_1` and
`sc16_dpand2_1` beside `sky130_fd_sc_hd__and2_1`. The sign-off runs it as the
command bench `energy` at every corner of the specification, on the netlist
that `signoff extract` writes for both cells, and judges the rows
`dpfa_ned`, `dpfa_nsd`, `dpfa_ned_vs_fa1`, `dpfa_nsd_vs_fa1`,
`dpfa_input_spread`, `dpand2_ned`, `dpand2_nsd` and `dpand2_input_spread` on
the figures it prints. Each corner is one ngspice session in batch mode on one
thread, with both cells in the same transient. The figures are worked out by
`bench/energy_post.tcl` (package `energy`), which takes NED and NSD from the
`stats` package.

## Cells

The bench reads each cell from its description in `char/cells`, through the
loader in `char/cell.tcl`. The description gives the operand pairs, the
evaluate clocks and the output rails with their functions, and the bench
builds the truth table that checks every cycle from those functions. An
output pair is named by its rails less `_T` and `_F` (CO, S, X). What the
bench needs beyond that is in the description's `bench energy` entry:

| key | `sc16_dpfa_1` | `sc16_dpand2_1` | meaning |
|---|---|---|---|
| `evaluate` | EC 2.0, ES 2.6 | E 2.0 | rising edge of each clock in ns into the 4 ns cycle |
| `late` | A B CI | A B | the pairs that get a late data order |
| `reference` | fa_1, figures `fa1` | and2_1, figures `and2_1` | the kit cell, the name of its figures and its pin for each pair and output pair (CIN for CI, COUT and SUM for CO and S on fa_1) |

The entry of `sc16_dpand2_1` reads:

    bench {
        energy {
            evaluate {E 2.0}
            late {A B}
            reference {cell sky130_fd_sc_hd__and2_1 name and2_1 pins {A A B B X X}}
        }
    }

The figures of our cells are named after the cell less `sc16_` and its drive
suffix (`dpfa`, `dpand2`). Run without arguments, the bench serves every cell
whose description has an energy entry, in the order of the netlist, and stops
if the netlist lacks one of them. Cell names on the command line restrict it
to those cells, as in `tclsh bench/energy.tcl sc16_dpfa_1`.

## Stimulus

The inputs of a cell with n operand pairs step through a de Bruijn sequence
of order 2 over the 2^n values of its pairs, the first pair most significant
(4A + 2B + CI), after one warm-up cycle. The measured cycles then cover every
ordered pair of input combinations once, 64 for the adder and 16 for the AND.
Every pair returns to the spacer in precharge and exactly one of its rails
rises in evaluation. Each cell is placed once for each data order (review
case C2), each instance with its own drivers and supplies, so one transient
covers all orders. The cells run side by side from the start of each period,
and `sc16_dpand2_1` waits in precharge, its pairs at the spacer, once its 17
cycles are done.

| order | data |
|---|---|
| early | every pair valid at 1.4 ns, before the evaluate edge |
| late A, late B, late CI | that pair rises at 2.15 ns, 150 ps after EC or E, the others at 1.4 ns |

| item | setting |
|---|---|
| cycle | 4 ns, starting as the evaluate lines fall |
| evaluate lines | EC and ES of the adder rise at 2.0 and 2.6 ns and E of the AND at 2.0 ns, each falls at the end of the cycle; ideal sources with 100 ps edges, whose charge is not counted |
| spacer | every pair back to 0 at 0.2 ns |
| input rails | one inverter per rail (nfet_01v8 0.65/0.15, pfet_01v8 1.0/0.15) on a 1.8 V source of its own, fed by an ideal PWL with 100 ps edges |
| cell supply | VPWR and VPB of each instance on one source |
| load | 10 fF on each output rail (CO_T, CO_F, S_T, S_F, X_T, X_F) |
| reference | the kit cell from its extraction, the same drivers on its inputs (A, B and CIN of fa_1, A and B of and2_1), 10 fF on each output, early order |
| second reference | the kit's schematic netlist of the same cell, the same stimulus, 4 ns cycle only |
| long cycle (ff only) | after the 4 ns cycles, in the same transient, the same transitions on every instance with a 1 us cycle: the evaluate edges move by 498 ns (EC and E at 500 ns, ES at 500.6 ns), the pairs rise at 499.4 ns and a late pair at 500.15 ns |

The kit cells are extracted by the same command as our cells. `make
reference` runs `signoff extract` on fa_1 and and2_1, which writes
`build/extracted/sky130_fd_sc_hd__fa_1.spice` and
`build/extracted/sky130_fd_sc_hd__and2_1.spice`, and the bench stops if
either file is missing or cut. The ratio rows take these extractions. The
kit's schematic netlist of each kit cell, which has no diffusion areas and no
wiring, is copied at run time from `sky130_fd_sc_hd.spice`, renamed with a
`_schematic` suffix and printed as a second line, because the figures of
earlier runs of fa_1 were taken on it. The schematic fa_1 draws about a
quarter less than its extraction and the schematic and2_1 about 15 % less.
fa_1 draws next to nothing in a cycle where its inputs do not
change, and it can hand back a little charge when its inputs change and its
outputs hold, so its NED is slightly above 100 %. The same holds for and2_1.

Every cycle is checked, the warm-up included. Both rails of each output pair
must be below 0.1 VDD 50 ps before their evaluate edge, and at 50 ps before the
end of the cycle the right rail must be above 0.9 VDD and the other below
0.1 VDD. The outputs of the kit cells are checked at the end of each cycle.
A wrong output ends the run with a non-zero exit and a list of the wrong
cycles, before any energy is read.

## Figures

Energy is the charge drawn from a supply in one cycle times VDD.

| figure | meaning |
|---|---|
| `dpfa_ned_pct` | NED, (Emax - Emin) / Emax of the VPWR energy over the 64 transitions, worst data order |
| `dpfa_nsd_pct` | NSD, population sigma over mean, worst data order |
| `fa1_ned_pct`, `fa1_nsd_pct` | the same for the extracted fa_1 |
| `dpfa_ned_over_fa1`, `dpfa_nsd_over_fa1` | ratio of the worst order to the extracted fa_1 |
| `dpfa_energy_fj`, `fa1_energy_fj` | mean energy per cycle, 4 ns cycle, early order |
| `fa1_schematic_ned_pct`, `fa1_schematic_nsd_pct`, `fa1_schematic_energy_fj` | the same for the schematic fa_1 |
| `dpfa_input_spread_pct` | energy of the six driver supplies summed in each cycle, largest minus smallest over the transitions and data orders, over the cell's mean energy per cycle |
| `dpfa_ec_to_co_spread_ps` | delay from the later of EC and the last pair to arrive (50 %) to the rising carry rail (50 %), largest minus smallest over the transitions and data orders |
| `dpfa_es_to_s_spread_ps` | the same from ES to the rising sum rail |
| `dpfa_charge_a_t_fc` and the other five rails | mean driver charge per cycle of each input rail, early order, a diagnostic |
| `dpand2_ned_pct`, `dpand2_nsd_pct`, `dpand2_input_spread_pct`, `dpand2_energy_fj`, `dpand2_charge_a_t_fc` and the other three rails | the same for `sc16_dpand2_1` over its 16 transitions and three data orders |
| `dpand2_e_to_x_spread_ps` | delay from the later of E and the last pair to the rising X rail, largest minus smallest |
| `and2_1_ned_pct`, `and2_1_nsd_pct`, `and2_1_energy_fj`, `and2_1_schematic_ned_pct`, `and2_1_schematic_nsd_pct`, `and2_1_schematic_energy_fj` | the same for the extracted and the schematic and2_1 |
| `dpand2_ned_over_and2_1`, `dpand2_nsd_over_and2_1` | ratio of the worst order to the extracted and2_1 |

At ff the 4 ns and the 1 us cycles are judged apart and the worse value is
printed, because the long cycle adds a microsecond of leakage to every cycle
(about 830 fJ for the cell at ff, 125 C) and must not be mixed into the spread
of the short one. The ratios to fa_1 are formed in each period before the
worse one is taken. Each cell is judged against its own kit cell.

Each run also writes `energy_table.md` beside its deck (for example
`build/signoff/sc16.sim.energy/spec/energy/tt_025C_1v80/energy_table.md`), with
the energy, input energy and delays of every cycle and the figures of every
instance and period.

## Charge measurement

Each measured supply has an integrator in the deck, a current-controlled
current source into 1 pF, whose voltage is sampled at the cycle boundaries.
The time step is left to the truncation error (reltol 1e-3, chgtol 1e-17,
steps up to 10 ns). The deck with the long cycle (ff) is solved with KLU and
the 4 ns decks with ngspice's default Sparse solver, for the reason given
under Run time. We compared these settings with reltol 1e-5 and steps of at
most 5 ps (4 ns cycle, tt) or 0.5 ns (long cycle, ff), on decks from the same
writer that hold the early order and fa_1 only.

| cycle | method | worst cycle error | NED % | input spread fJ |
|---|---|---|---|---|
| 4 ns, tt | reference | | 9.859 | 9.689 |
| 4 ns, tt | bench settings, integrator | 0.21 fJ | 9.830 | 9.722 |
| 1 us, ff | reference | | 2.892 | 11.610 |
| 1 us, ff | bench settings, integrator | 0.10 fJ | 2.891 | 11.717 |
| 1 us, ff | reltol 1e-4, steps up to 10 ns, `.meas integ` | 6.8 fJ | 2.951 | 29.2 |

The references integrate the saved supply current with `.meas integ`, which
agrees with the integrator within 0.4 fJ per cycle at such short steps. At
coarse steps `.meas integ` misses the simulator's own charge by several fJ per
long cycle, as the last row shows, which is why the bench does not use it.

For `sc16_dpand2_1` the same comparison is made by
`tests/cases/energy_tight.tcl NETLIST FOLDER sc16_dpand2_1`, which writes the
bench's deck for the early order alone and runs it once as written and once
with reltol 1e-5 and steps of at most 5 ps (tt, 4 ns cycle). Both runs
measure with the integrator. We ran it on the extraction kept as
`tests/cases/energy_dpand2_extracted.spice` and on `cdl/sc16_dpand2_1.cdl`.

| netlist | method | worst cycle error | NED % | input spread fJ | E to X ps |
|---|---|---|---|---|---|
| extraction | reference | | 2.484 | 2.244 | 289.3 to 294.2 |
| extraction | bench settings | 0.04 fJ | 2.467 | 2.228 | 289.1 to 294.5 |
| schematic | reference | | 0.002 | 0.001 | 196.8 |
| schematic | bench settings | 0.05 fJ | 0.031 | 0.186 | 196.6 to 196.9 |

The schematic of the AND is balanced to 0.002 %, so what the bench prints for
it is the numerical noise of the charge measurement, about 0.05 fJ in a cycle.

## Run time

The bench is one ngspice session per corner on one thread, so its run time is
the transient itself. The deck at tt holds four sc16_dpfa_1 (66 transistors
and 405 capacitors each), the extracted fa_1 (28 transistors, 86 capacitors),
the schematic fa_1 (28 transistors) and 30 input drivers (60 transistors),
which is 380 transistors and 2205 circuit equations. It has 64 voltage
sources, 30 integrators, 76 saved vectors and 8258 `.meas` lines. The deck
at ff adds the long cycle to the same circuit, which more than doubles the
number of time points.

`doc/study/energy_profile.tcl` writes the bench's deck for a corner, runs it
in variants with ngspice's counters switched on (`.option acct`), all
variants side by side with one thread each, and prints the counters and the
largest change of a printed figure against the deck as it was before this
study (`sparse`). The tables come from

    tclsh doc/study/energy_profile.tcl build/profile/tt tt 25 sparse klu reversed reversed_klu chgtol16 nomeas
    tclsh doc/study/energy_profile.tcl build/profile/ss ss 125 sparse klu nomeas
    tclsh doc/study/energy_profile.tcl build/profile/ff ff 125 sparse klu step50

with the deck writer of this change (the sparse variant is the deck of
b128737), with six variants on six cores of this machine at once, so the
times are good to about 10 %. Times are in seconds. The tt run did not yet
print the elapsed time.

At tt:

| variant | analysis s | accepted | rejected | iterations | load s | factor s | solve s | trunc s | largest change from sparse |
|---|---|---|---|---|---|---|---|---|---|
| sparse | 213.5 | 16172 | 3770 | 67226 | 153.5 | 26.9 | 9.4 | 10.3 | 0 |
| klu | 180.3 | 16170 | 3802 | 67334 | 133.6 | 16.1 | 4.6 | 9.9 | dpfa_input_spread_pct +0.686 % |
| reversed | 218.6 | 16096 | 3773 | 67003 | 157.5 | 27.5 | 9.6 | 10.8 | dpfa_es_to_s_spread_ps -0.663 % |
| reversed_klu | 185.1 | 16170 | 3802 | 67334 | 137.0 | 16.6 | 4.8 | 10.3 | dpfa_input_spread_pct +0.686 % |
| chgtol16 | 160.3 | 11107 | 2745 | 48656 | 116.3 | 20.2 | 6.7 | 7.6 | dpfa_input_spread_pct +1.956 % |
| nomeas | 210.6 | 16172 | 3770 | 67226 | 150.8 | 26.5 | 9.4 | 10.2 | n/a |

At ss 125 C:

| variant | elapsed s | analysis s | accepted | rejected | iterations | load s | factor s | solve s | trunc s | largest change from sparse |
|---|---|---|---|---|---|---|---|---|---|---|
| sparse | 200.1 | 190.4 | 15340 | 3238 | 61624 | 136.7 | 23.8 | 8.6 | 9.5 | 0 |
| klu | 159.1 | 148.8 | 15248 | 3189 | 61177 | 108.2 | 14.4 | 4.1 | 8.2 | dpfa_ned_pct +0.502 % |
| nomeas | 209.8 | 199.5 | 15340 | 3238 | 61624 | 143.7 | 24.6 | 8.5 | 9.9 | n/a |

At ff 125 C, 65 cycles of 4 ns and 65 of 1 us:

| variant | elapsed s | analysis s | accepted | rejected | iterations | load s | factor s | solve s | trunc s | largest change from sparse |
|---|---|---|---|---|---|---|---|---|---|---|
| sparse | 428.0 | 417.3 | 37959 | 6864 | 142432 | 297.2 | 54.5 | 19.2 | 21.1 | 0 |
| klu | 368.2 | 356.1 | 37949 | 6808 | 142216 | 258.4 | 34.8 | 10.1 | 20.7 | dpfa_ned_pct +0.293 % |
| step50 | 333.8 | 321.7 | 33089 | 6794 | 130912 | 234.1 | 31.7 | 9.2 | 18.0 | dpfa_es_to_s_spread_ps -0.693 % |

Device evaluation (load) takes about 70 % of the run, the LU factorisation
13 %, and the solve and the truncation-error check about 5 % each. About one
time point in five is rejected and redone. The 8258 measurements are
evaluated after the transient and cost nothing that shows. At ss the elapsed
time less the analysis time is 9.7 s with them and 10.3 s without, most of
it reading the models. Every instance of the deck prints a figure, so no
part of it is idle.

What can make the run shorter changes the steps, and every such change moves
the spread figures, which are small differences of large energies. Listing
the same circuit in reverse order (`reversed`) moves NED by 0.6 % and the ES
to S spread by 0.7 % with the same solver, so the figures carry that much
numerical noise from the step sequence alone. KLU took 15 to 22 % less
analysis time in these runs, mostly in loading and factorising the matrix,
and gives exactly the same figures whatever the order of the deck. At ff it
moved no printed figure by more than 0.5 % (in the sign-off's deck NED went
from 2.3596 to 2.3665 % and the input spread from 2.6314 to 2.6256 %), and
the ff run is the longest of the sign-off, so the ff deck uses it. At tt it
moved the input spread by 0.69 % and at ss NED by 0.50 %, so those decks
stay on Sparse. A looser charge
tolerance (`chgtol16`, chgtol 1e-16) takes a third fewer time points and
moves the input spread by 2 %, and a largest step of 50 ns in the long cycle
(`step50`) saves 8 % of the iterations at ff and moves the ES to S spread
by 0.7 %. Neither was taken.

In `signoff sim signoff/sc16.toml energy --corner ff_125C_1v80` the ff run
took 285 s with KLU against 492 s before the change, each beside other jobs
on this machine, with the printed figures as in the ff profile. The figures
of single data orders in `energy_table.md`, which are not printed, moved by
up to 1.3 % (the input energy spread of late A, 4.656 to 4.594 fJ).

### Both cells in one deck

With `sc16_dpand2_1` every deck holds three more cells (26 transistors and
133 capacitors each in its extraction), both and2_1 and 16 more
drivers, about a third more devices than the adder's deck. Written for the
adder alone (`tclsh bench/energy.tcl sc16_dpfa_1`), the deck is the deck of
the bench before the cell descriptions, line for line except for the
instance and node names, and it gave the same figures to the last printed
digit (schematic, tt). We timed both benches on the same netlists, each run
beside other jobs on this machine, and the printed times are those of the
`energy: ngspice took N s` line.

| netlist and corner | adder alone | both cells |
|---|---|---|
| schematic, tt | 202 s | 286 s |
| extraction, tt | 277 s | 370 s |
| extraction, ss 125 C | 189 s | 354 s |
| extraction, ff 125 C | 464 s | 653 s |

The adder alone is the bench before on the extraction and `tclsh
bench/energy.tcl sc16_dpfa_1` on the schematic, which writes the same deck.
The schematic and the ff pairs ran side by side and the tt pair within the
same half hour. The ss run of the bench before is the sign-off run of the
same extraction on a less busy machine, and the schematic run of both cells
under Results took 350 s on a busier one. Both cells cost 1.35 to 1.4 times
the adder alone. At ff that is more than the 10 minutes that
`signoff/sc16.toml` gives the bench, so `signoff sim` stopped the ff runs of
both the extraction and the schematic, and the ff figures under Results come
from the same bench run by hand. We also ran the two cells one after another
in the same transient, which took 377 s on the schematic at tt and moved the
adder's figures as much as running them side by side.

The adder's figures move beside the AND, because the time steps now follow
both cells. On the same extraction, against the bench before:

| figure | tt 25 C | ss 125 C | ff 125 C |
|---|---|---|---|
| `dpfa_ned_pct` | 2.5226 to 2.5240 | 2.4342 to 2.4317 | 2.4572 to 2.4532 |
| `dpfa_nsd_pct` | 0.6418 to 0.6451 | 0.6316 to 0.6322 | 0.6196 to 0.6192 |
| `dpfa_input_spread_pct` | 4.2096 to 4.2157 | 4.0721 to 4.0768 | 4.0308 to 4.0404 |
| `dpfa_ec_to_co_spread_ps` | 87.27 to 87.26 | 125.39 to 125.05 | 81.25 to 81.25 |
| `dpfa_es_to_s_spread_ps` | 5.26 to 5.49 | 7.79 to 7.82 | 5.00 to 4.89 |

Every other printed figure of the adder and fa_1 moved by less than 0.05 %.
The ES to S spread is a few picoseconds, and a quarter of a picosecond of
step noise is 4.5 % of it. The rest stays within the 0.7 % that reordering the
deck gives.

`doc/study/energy_profile.tcl` calls the deck writer of the bench before the
cell descriptions and does not run with this one.

## Checks of the bench

Hand calculations and second simulations check the measurement path. The
hand calculations run in `tests/energy_hand.test` and the second simulations
in `tests/energy.test`, so that the unit-test driver runs them side by side.

The hand calculation runs the bench on `tests/cases/energy_cap_cell.spice`, a
stand-in for the cell in which VPWR charges 100 fF while EC is high and the
capacitor is emptied to ground while EC is low. That draws C VDD^2 = 324 fJ per
cycle. A_T carries 20 fF more than the other rails, which costs its driver
36 fC and 64.8 fJ in each cycle where A is 1, so 18 fC more than A_F on
average and an input spread of 20 % of the cell energy. At tt the bench gives:

| figure | hand calculation | bench |
|---|---|---|
| `dpfa_energy_fj` | 324.0 | 324.0 |
| `dpfa_ned_pct` | 0 | 0.00 |
| `dpfa_charge_a_t_fc` - `dpfa_charge_a_f_fc` | 18.0 | 18.4 |
| `dpfa_input_spread_pct` | 20.0 | 20.4 |

The last two are about 2 % high because a driver's own short-circuit charge
grows with its load. The test allows 0.6 fC and 0.6 %. A second case runs the
same stand-in at ff, where the deck holds the long cycle and is solved with
KLU, and requires 324 fJ within 1 fJ in both periods and the same input
spread. Run once by hand at ff with `tclsh bench/energy.tcl` on the stand-in,
the bench gave 324.000 fJ in every data order of both periods, NED 0.00 %
and an input spread of 20.25 % (65.6 fJ in both periods).

`tests/cases/energy_cap_dpand2.spice` is the same stand-in for
`sc16_dpand2_1`, switched by E, with 20 fF more on A_T. A is 1 in 8 of the 16
measured cycles, so the hand calculation is again 324 fJ, 18 fC more on A_T
than on A_F and an input spread of 20 %. Both hand-calculation cases run the
two stand-ins in one netlist and check both cells. Run once by hand at tt,
the bench gave:

| figure | hand calculation | bench |
|---|---|---|
| `dpand2_energy_fj` | 324.0 | 324.0 |
| `dpand2_ned_pct` | 0 | 0.00 |
| `dpand2_charge_a_t_fc` - `dpand2_charge_a_f_fc` | 18.0 | 18.4 |
| `dpand2_charge_b_t_fc` - `dpand2_charge_b_f_fc` | 0 | 0.00 |
| `dpand2_input_spread_pct` | 20.0 | 20.4 |

A swapped rail or pair would put the 18 fC on A_F or on B, and a factor of 2
in the charge or the energy would double the spread.

The second simulation, `tests/cases/energy_pin_charge.tcl NETLIST FOLDER
?CORNER? ?CELL?`, puts a zero-volt source in series with every input pin
(early order, tt) and
counts the charge into each pin while its driver holds it high, that is from
the start of the cycle to the spacer after a cycle with that rail high, and
from the rail's rise to the end of a cycle in which it rises. Driver charge
less pin charge is then the drivers' own charge, grouped by whether the rail
fell and rose in the cycle. A swapped rail would shift a group by a whole rail
charge (3 to 10 fC). The tests run it on the study's base network of the
adder and on an extraction of `sc16_dpand2_1`, kept as
`tests/cases/energy_dpand2_extracted.spice`, whose input spreads are large
enough to compare, and require the groups to stay within 0.6 fC and the two
spreads to agree within 25 %.

| netlist | input spread from the drivers, fJ | spread of the pin charge times VDD, fJ | worst spread of the drivers' own charge in a group, fC |
|---|---|---|---|
| `doc/study/dpfa_v0.cdl`, the base network | 6.81 | 5.71 | 0.34 |
| extraction of the V3t layout | 4.26 | 4.18 | 0.19 |
| `tests/cases/energy_dpand2_extracted.spice`, `sc16_dpand2_1` | 2.27 | 2.18 | 0.10 |

The drivers' own charge turned out not to be quite independent of the cell's
state, by up to 0.3 fC per rail, so the two spreads differ by 2 % on the
adder's extraction, by 4 % on the AND's and by 16 % on the base schematic,
whose input pins carry less charge. On the V3t schematic both spreads are
below 0.2 fJ, too small to compare. We did not run it on the AND's
schematic, whose input spread at the bench's settings (0.19 fJ in the early
order) is numerical noise.

The delays were compared once with the study bench, which drives the inputs
from ideal sources and times EC and ES the same way:
`tclsh doc/study/energy_study.tcl -orders early -delay build/extracted/sc16_dpfa_1.spice`
on the extracted V3t layout at tt. Its worst delay over the predecessors of
each input value is 432.4 to 449.1 ps from EC to CO and 364.3 to 373.1 ps from
ES to S, spreads of 16.7 and 8.8 ps. The energy bench gives 437.3 to 455.0 ps
and 370.5 to 379.2 ps in the early order, spreads of 17.7 and 8.7 ps. The
bench reads about 5 ps later, where its inverter drivers stand in for the
ideal sources, and both put the slowest carry plus sum at 0 0 1 and 1 1 0.
The E to X delays of the AND were compared only with the same deck at tight
tolerances (Charge measurement), which gives them within 0.3 ps.

## Results

The extracted rows come from the sign-off run of commit 59f1e24 (every check
but the faults, on an eight-core machine), on the li1 and met1 layout of the
adder, with fa_1 from its extraction. The schematic rows of `sc16_dpfa_1`
come from `signoff sim signoff/sc16.toml energy --schematic`, run before fa_1
was extracted.

| figure | tt 25 C | ss 125 C | ff 125 C | limit |
|---|---|---|---|---|
| `dpfa_ned_pct` | 2.52 | 2.43 | 2.46 | 3 |
| `dpfa_nsd_pct` | 0.642 | 0.632 | 0.620 | 1 |
| `fa1_ned_pct` | 101.9 | 101.8 | 101.5 | |
| `fa1_nsd_pct` | 76.8 | 76.8 | 76.6 | |
| `dpfa_ned_over_fa1` | 0.025 | 0.024 | 0.024 | 1 |
| `dpfa_nsd_over_fa1` | 0.008 | 0.008 | 0.008 | 1 |
| `dpfa_input_spread_pct` | 4.21 | 4.07 | 4.03 | 1 |
| `dpfa_ec_to_co_spread_ps` | 87.3 | 125.4 | 81.2 | |
| `dpfa_es_to_s_spread_ps` | 5.3 | 7.8 | 5.0 | |
| `dpfa_energy_fj` | 251.4 | 262.8 | 261.1 | |
| `fa1_energy_fj` | 33.5 | 34.3 | 35.2 | |
| `fa1_schematic_ned_pct` | 101.1 | 101.2 | 101.2 | |
| `fa1_schematic_nsd_pct` | 79.5 | 79.0 | 77.9 | |
| `fa1_schematic_energy_fj` | 25.9 | 26.3 | 27.4 | |

NED, NSD and both ratios to fa_1 hold at every corner, and the input spread
misses. This bench, with the AND in the deck, gives the adder's figures
within the noise listed under Run time. NED is worst with B or CI late (2.52 % at tt), and the early order
gives 2.38 % at tt and 2.32 % at ff. The input energy spreads by 3.1 fJ
within the early order at tt, by 9.4 fJ with CI late, and by 10.7 fJ over all
four orders, because a late pair draws up to 4 fJ more on average than the
early order. Within the early order the EC to CO delay spreads by 15 to
23 ps and the ES to S delay by 4 to 6 ps over the corners. The printed delay
spreads are larger because a late pair is timed from its own edge. At ff the
1 us cycle gives NED 0.63 to 0.65 % and NSD 0.20 to 0.21 % on 1186 to
1190 fJ per cycle, so the 4 ns cycle sets every figure there.

The met2 layout before this one gave NED 2.43, 2.60 and 2.37 %, NSD 0.557,
0.624 and 0.538 %, an input spread of 2.67, 2.54 and 2.63 % and 273.4, 283.4
and 284.0 fJ per cycle at tt, ss 125 C and ff 125 C (whole sign-off run in CI
of commit 15ee776, ff renewed after the ff deck moved to KLU).

### sc16_dpand2_1

The extracted figures of `sc16_dpand2_1` come from the extraction of its
layout that `build/extracted/sc16_dpand2_1.spice` held when we ran the bench (md5
2ea39866, the same as `tests/cases/energy_dpand2_extracted.spice`), tt and ss
from `signoff sim signoff/sc16.toml energy --corner
tt_025C_1v80,ss_125C_1v80`. `signoff sim` stopped the ff run at the bench's
10 minutes (Run time), so the ff column comes from `tclsh bench/energy.tcl`
run by hand on the header and netlist that `signoff sim` had written.

| figure | tt 25 C | ss 125 C | ff 125 C | limit |
|---|---|---|---|---|
| `dpand2_ned_pct` | 2.48 | 2.37 | 2.48 | 3 |
| `dpand2_nsd_pct` | 0.658 | 0.629 | 0.658 | 1 |
| `dpand2_input_spread_pct` | 2.31 | 2.27 | 2.30 | 1 |
| `dpand2_e_to_x_spread_ps` | 23.8 | 38.6 | 24.4 | |
| `dpand2_energy_fj` | 114.7 | 119.6 | 119.4 | |
| `and2_1_ned_pct` | 105.2 | 105.2 | 105.6 | |
| `and2_1_nsd_pct` | 147.0 | 146.0 | 145.5 | |
| `and2_1_energy_fj` | 10.26 | 10.41 | 10.39 | |
| `and2_1_schematic_ned_pct` | 103.7 | 103.7 | 104.1 | |
| `and2_1_schematic_nsd_pct` | 160.5 | 159.7 | 158.0 | |
| `and2_1_schematic_energy_fj` | 8.71 | 8.79 | 8.89 | |
| `dpand2_ned_over_and2_1` | 0.024 | 0.023 | 0.024 | |
| `dpand2_nsd_over_and2_1` | 0.004 | 0.004 | 0.004 | |

The schematic figures come from `signoff sim signoff/sc16.toml energy
--schematic`, at tt with `--corner tt_025C_1v80` and at ss with `--corner
ss_125C_1v80,ff_125C_1v80`, where ff ran out of time and was run by hand as
above.

| figure | tt 25 C | ss 125 C | ff 125 C |
|---|---|---|---|
| `dpand2_ned_pct` | 0.039 | 0.059 | 0.134 |
| `dpand2_nsd_pct` | 0.011 | 0.017 | 0.041 |
| `dpand2_input_spread_pct` | 0.64 | 0.45 | 0.53 |
| `dpand2_e_to_x_spread_ps` | 14.4 | 19.5 | 11.9 |
| `dpand2_energy_fj` | 80.0 | 83.1 | 85.4 |

NED and NSD hold at every corner and the input spread misses, by more than
twice the limit. The AND draws 113.5 to 116.3 fJ per cycle in the early
order at tt. The X_T side costs about 0.7 fJ more than the X_F side, both
when it evaluates and when it precharges in the next cycle, so the cycles
into and out of A B 1 1 draw the most. The input energy spreads by 2.2 fJ
within the early order at tt and by 2.6 fJ over the three orders. Each A
rail drives four gates and each B rail one, so the A rails draw 6.2 fC per
cycle and the B rails 3.4 fC, and A_T draws 0.09 fC more than A_F and B_T
0.13 fC more than B_F (tt). and2_1 draws next to nothing in the four
transitions where A and B hold, hands back up to 2.1 fJ when an input rises
while X stays low and draws 38 to 40 fJ when X rises, so its NED is above
100 % as fa_1's is. At ff the 1 us cycle gives the AND NED 0.47 to 0.54 % on 557
to 560 fJ per cycle, so the 4 ns cycle sets every figure there as well.

On the schematic at tt the AND gives NED 0.039 % and NSD 0.011 %, which is
the numerical noise of the charge measurement, because the same deck at tight
tolerances gives 0.002 % (Charge measurement). A throwaway deck, whose
settings we do not have, had given 0.23 % and 0.09 % on the schematic (early
order, cell supply only). That is a spread of 0.18 fJ in 80 fJ, within the
per-cycle error of coarser settings or of `.meas integ` in the table under
Charge measurement, so we read no design difference into it.
