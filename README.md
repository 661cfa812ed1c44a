# sc16

sc16 is a SKY130 standard-cell library of dual-rail precharge cells for the
carry-save rows of a 4x4 unsigned array multiplier. Every logic signal travels
as a pair of rails that both return to zero in precharge, and exactly one rail
of each pair rises in evaluation, so the supply current does not depend on the
operand data. The cells follow the semi-dynamic latch-adder multiplier of
"Novel Low Voltage and Low Power Array Multiplier Design for IoT Applications",
re-sized for sky130A at 1.8 V.

The library is built on its own 5.44 um row template (`doc/template.md`). The
cells are the well tap `sc16_tap_1`, the dual-rail full adder `sc16_dpfa_1`
(`doc/sc16_dpfa_1.md`, datasheet `doc/sc16_dpfa_1_datasheet.md`), the
evaluate-chain stage `sc16_dpdly_1` built from it (`doc/sc16_dpdly_1.md`), the
partial-product gate `sc16_dpand2_1` (`doc/sc16_dpand2_1.md`) and the
evaluate-line inverter `sc16_inv_2` (`doc/sc16_inv_2.md`). Their Liberty and
Verilog models are described in `doc/characterisation.md`.

## Layout of the repository

| folder | contents |
|---|---|
| `cdl/` | hand-written schematics, one per cell (`sc16_dpdly_1` includes the adder's) |
| `mag/` | Magic layouts; `mag/draw/` holds one script per generated cell, which names its pins, ties and joins, gives or sources its network (`mag/draw/adder.tcl` for the adder's two cells) and calls the generator in `tech/magic/` |
| `lef/` | committed LEF abstracts, rebuilt and compared on every run |
| `lib/` | Liberty at tt 25 C, ss 125 C and ff 125 C, written by the characteriser, rebuilt and compared on every run |
| `verilog/` | Verilog models with specify, written from the typical Liberty |
| `char/` | the characteriser, the Liberty and Verilog writers, the datasheet writer, and one description per cell in `char/cells/` |
| `tech/` | site LEF, the layout generator of the row cells (`tech/magic/dualrail.tcl`), Magic and KLayout build scripts, placement helpers |
| `block/` | the OpenROAD block flow, `block/check.tcl` that judges its report, and the routing probe `block/probe.v` with its settings |
| `bench/` | the energy, hold and evaluation benches of the sign-off run, the evaluate-chain bench with its stand-in inverter, Tcl packages of the SPICE benches (energy statistics, partner capacitance table) and the partner lists in `bench/partners/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tcltest suites, `tests/cases/`, `tests/fixtures/`, `tests/faults/` |
| `doc/` | design notes, the schematic study in `doc/study/`, the design review table |

## Commands

    make          # GDS, LEF, DRC reports, redrawn layouts and the capacitance table, under build/
    make test     # build, the tcltest suites, the chain bench, the routing probe, then the sign-off run, each stage timed
    make captable # capacitance of every net of sc16_dpfa_1 and sc16_dpand2_1 beside its partner (doc/captable.md)
    make reference # fa_1, buf_2, inv_2 and and2_1 of sky130_fd_sc_hd extracted by signoff extract, for the benches and tests
    make chain    # the evaluate-chain bench of sc16_dpdly_1 (doc/chain_bench.md), build/chain/
    make probe    # the block flow on the routing probe (doc/block_flow.md), build/block/probe/
    make lib      # Liberty of every cell at the three corners, build/lib/
    make verilog  # Verilog models from the typical Liberty, build/verilog/
    make datasheet # doc/sc16_dpfa_1_datasheet.md after a sign-off run (ENERGY, RUN)

The generated layouts are redrawn from `mag/draw/` into `build/mag/` on every
build, and the sign-off compares them with the committed `.mag` files. The
draw is deterministic (Magic's timestamp is pinned), and the first line after
the header of a generated `.mag` names its script. After a change to a draw
script, `make draw` copies the redrawn layouts over the committed ones and
`make views` does the same for the rebuilt LEF, Liberty and Verilog and for
the capacitance tables (`doc/sc16_dpfa_1_captable.md`, `doc/sc16_dpand2_1_captable.md`), which
the sign-off also compares with the rebuilt ones. `make extract` writes the
extracted netlists (`build/extracted/CELL.spice`) through `signoff extract`.
CI runs `.ci/run`, which checks the tools, installs what is missing and calls
`make test`.

`make test` runs five stages one after the other (build, unit tests, benches,
block, sign-off) and notes the wall time of each in `build/stages.txt`, which
`.ci/run` prints at the end with the install time and the total. Every stage
takes as many workers as `nproc` gives, which follows `taskset`: the build runs
`make -j`, the characteriser one ngspice per core and corner, the unit-test
driver one suite per core, each in its own `tclsh` with its output in
`build/tests/`, and the chain bench one ngspice run per core and the block flow one
OpenROAD thread per core. `JOBS` sets fewer for all of them, and
`CHAR_WORKERS`, `TEST_WORKERS`, `CHAIN_WORKERS` and `BLOCK_THREADS` for one. Every ngspice run has one thread. `doc/ci.md` gives the split and
the budget.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the sky130A tech file | layout, GDS, LEF, Magic DRC reports |
| KLayout 0.30 Python module (`$PYTHON_EXE`) | standard-cell marker on the GDS |
| Netgen, ngspice 45 | through the sign-off command; ngspice also for our benches and the characteriser |
| OpenROAD 26Q2 | the block flow |
| Icarus Verilog 13 | tests of the Verilog models |
| tclsh 8.6 with tcllib and tcltest | scripts and tests |
| `signoff` | the project's sign-off |
| GNU make | the build |

The kit is sky130A under `$PDK_ROOT`. Every package named in the statement of
work is served on this machine, so no substitute is used.

## Sign-off

`signoff run signoff/sc16.toml` judges the library, and `make test` runs it
whole after the unit tests. Only a last line of `SIGNOFF PASS` is signed off.
While cells, benches and views are still missing, the run ends in
`SIGNOFF OPEN`, and every item that fails is a row of `signoff/pending` with
its reason. CI prints that list on every run. `signoff/sc16.limits.toml` is the
locked specification and is never edited here.

The sign-off never fails a stretch row, so each one that is missed or not yet
measured is listed in `signoff/pending` as a `brief:stretch:` row with its
figure. A test case of ours that fails is kept in and listed as a
`brief:miss:` row. The layout changes that survived a fault draw are such
cases. Each is a patch of the generator in `tests/cases/`, and
`tests/cases/draw_case.sh tests/cases/NAME.patch` redraws the cell with it in
a copy of the project and runs the drawn checks there.
