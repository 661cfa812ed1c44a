# CI

CI runs `.ci/run` on a fresh clone. It installs what is missing, checks the
tools, and calls `make test`, which runs five stages one after the other and
stops at the first that fails. `.ci/run` prints the wall time of each stage
from `build/stages.txt`, the time of its own install step and the total, also
when a stage fails, and then the open items of `signoff/pending`.

| stage | what runs | workers |
|---|---|---|
| install | Debian packages (tcl, tcllib, make, patch) where missing, the tool checks, the KLayout Python module | one |
| build | `make -j all`: GDS, LEF and DRC reports from Magic, the redrawn layouts, `signoff extract` of our cells and of fa_1, buf_2, inv_2 and and2_1, the capacitance tables, Liberty at three corners, Verilog | `JOBS`; the characteriser runs one ngspice per core (`CHAR_WORKERS`) and one corner at a time |
| unit | `tests/all.tcl`: every suite in its own `tclsh`, output in `build/tests/`, then the known misses | `TEST_WORKERS` |
| benches | the evaluate-chain bench, twelve ngspice runs | `CHAIN_WORKERS` |
| block | `make probe`: the block flow on the routing probe and its check (`doc/block_flow.md`) | `BLOCK_THREADS` OpenROAD threads |
| signoff | `signoff run signoff/sc16.toml`: its checks, our energy, hold and evaluation benches at their corners, and the four faults | the command's own |

Every worker count defaults to `nproc`, which follows `taskset`, and every
ngspice run has one thread. The unit stage fails when a suite fails, exits
non-zero or prints no closing line of tcltest. A known miss that fails is
printed and does not gate. The driver prints the time of each suite.

## Measured split

Wall times in seconds, each on a fresh clone with an empty HOME. Runs on two
cores used `taskset -c 0,1`.

| run | cores | install | build | unit | benches | block | signoff | total |
|---|---|---|---|---|---|---|---|---|
| before, b128737, beside the profile runs on the other six cores | 2 | | 782 | 295 | 334 | | 1387 | 2798 |
| before, b128737, the same stages | 2 | | 807 | 308 | 356 | | 1226 | 2697 |
| after, 12e3b78, `.ci/run` | 2 | 0 | 780 | 371 | 338 | | 1062 | 2551 |
| before, b128737, alone on the machine | 8 | | 375 | 313 | 353 | | 1097 | 2138 |
| after, 12e3b78, `.ci/run`, alone on the machine | 8 | 1 | 337 | 166 | 106 | | 821 | 1431 |
| after, df63527, `.ci/run`, alone on the machine | 8 | 1 | 290 | 160 | 91 | | 682 | 1224 |
| li1 and met1 cells, 5f4cd7c, `.ci/run`, alone on the machine | 2 | 1 | 955 | 448 | 381 | 396 | 1783 | 3964 |
| the same, with a fault run on three other cores | 2 | 1 | 1086 | 498 | 658 | 462 | 1735 | 4440 |
| sc16_dpand2_1 and sc16_inv_2 added, 2141ace, `.ci/run`, beside a second `.ci/run` on cores 2 and 3 | 2 | 1 | 1052 | 577 | 364 | 287 | 2430 | 4711 |
| the same cells, 6d63ac8, `.ci/run` on cores 2 and 3, beside the run above | 2 | 0 | 1077 | 527 | 331 | 311 | 2489 | 4735 |
| every side state at every table point, 620ee36, `.ci/run`, alone on the machine | 2 | 1 | 1950 | 370 | 263 | 244 | 1804 | 4632 |
| the same, 392f0ef (leakage window through `spice::tail_mean`, the same Liberty byte for byte), `.ci/run`, alone on the machine | 2 | 0 | 1528 | 277 | 267 | 244 | 1425 | 3741 |
| the same work, 730131a (documents and the datasheet's text only), `.ci/run`, alone on the machine | 2 | 0 | 1788 | 394 | 327 | 281 | 2081 | 4871 |

The runs of b128737 had no stage timer, so its stages were run by hand
(`make all`, `make unit`, `make chain` and `make signoff`, one after the
other, which is the work of its `make test`). The second pair of two-core
runs went side by side, one on cores 0 and 1 and the other on cores 2 and 3,
so each had a busy neighbour. On two cores the run went from 44.9 to 42.5
minutes and on eight from 35.6 to 23.9 minutes, and to 20.4 minutes in the
run of df63527, which starts the simulating unit suites first (its spec
check took 290 s and its faults 390 s).

On two cores the unit stage of 12e3b78 was slower than before (371 against
308 s), because its driver started the suites in the order of their names,
so the characteriser's suite, which runs one ngspice per core itself, ran
last and beside the others, and because the new hand calculation at ff adds
about 100 s of simulation. The driver now starts the suites that simulate
first, the longest first. `make unit` under `taskset -c 4,5` on commit
939646b, beside the two runs above, took 294 s, so the two-core run is
about 2475 s with that order.

On eight cores the unit stage is now as long as its longest suite
(`energy_hand`, 166 s, the two hand calculations of the energy bench), and
the chain bench as long as its longest chain. Inside the sign-off the spec
check went from 458 to 336 s and the faults from 636 to 483 s, because the
energy bench at ff 125 C, the longest job of both, now runs on KLU.

The li1 and met1 cells take the run on two cores to 66.1 minutes, over the
60-minute budget. The block stage adds 6.6 minutes, nearly all of it the
detailed router's pin access (`doc/block_flow.md`). The rest grew in every
stage that simulates the extracted cells: the build by 175 s and the
sign-off by 721 s, where the logic and arcs checks took 559 and 713 s and
the faults 1010 s, against a sign-off of 1062 s in all before. The run beside
a fault run on three other cores, whose processes were not kept off cores 0
and 1, took 74.0 minutes.

With sc16_dpand2_1 and sc16_inv_2 the run on two cores takes 78.5 minutes,
12.5 minutes more than before. It ran beside a run of the next commit
pinned to cores 2 and 3, which took 78.9 minutes, so both are somewhat
slower than a run alone. The sign-off grew by 647 s: its spec check took 1098 s, with the
energy bench at 321, 289 and 586 s at tt, ss 125 C and ff 125 C now that
both cells share its deck, and the faults 1489 s, where the extra-met1
fault runs that bench again at every corner. The build grew by 97 s (the
characterisation of the two cells) and the unit stage by 129 s (the dual-rail
zero test and the new cases of the benches and the characteriser).

With every side state run at every point of the tables (620ee36), the
characterisation of `sc16_dpfa_1` takes 507, 564 and 646 s at tt, ss 125 C
and ff 125 C on two workers, and the build grew by about 900 s to 1950 s.
The new corner test of the carry's data arcs (`char_tables`, 97 s) runs in
the unit stage. The run went alone on cores 0 and 1, where the two
runs above had a second run beside them, so its unit stage (370 s) and its
sign-off (1804 s, of which spec 730 s and faults 1072 s) were shorter, and
the total, 77.2 minutes, is about the same as theirs. Apart from that
test, the other stages run the same work as before, so the 900 s of the
build is the cost of the change.

A second run of the same work (392f0ef) took 62.4 minutes, with the
adder's characterisation at 443, 419 and 477 s a corner and a sign-off of
1425 s (spec 562 s, faults 861 s), and a third (730131a) 81.2 minutes, with
501, 502 and 570 s and a sign-off of 2081 s (spec 864 s, faults 1215 s). No
other simulation ran on the machine during these runs, so runs of like work
on two cores differ by up to 19 minutes here, and a single run is a rough
figure of the split.

## Where the time goes

On two cores the sign-off takes about half of the run. Inside it the energy
bench is the longest single job: about 200 s at tt and at ss 125 C and, with
the long cycle, 492 s at ff 125 C on Sparse and 285 s on KLU in two runs of
`signoff sim` beside other jobs (`doc/energy_bench.md`, Run time). The extra-met1 fault runs the same bench
again at every corner. The characterisation of sc16_dpfa_1 takes 507 to 646 s
a corner on two workers, nearly all of the build stage.

## Budget

CI must end within 60 minutes on two cores. The share planned for the work
still to come, from the present costs of like parts:

| part | minutes on two cores | from |
|---|---|---|
| the library as it stands (five cells, benches, routing probe, four faults) | 81.2 | the longest of the runs of 620ee36, 392f0ef and 730131a above, alone on two cores |
| the 4x4 block flow, its routed check and the Icarus test | 9 | the probe's pin access of 6.5 minutes, which the block shares; DRC and LVS of the block |
| block timing bench at tt and ss 125 C and the shorted-stage fault | 12 | 6 CPU-minutes a corner (the plan's budget), twice for the fault |
| step 6 cells and the second block | 8 | five small cells and one precharge cell like sc16_dpand2_1 |
| total | 110.2 | |

The library as it stands already ends 21.2 minutes past the 60 on two
cores, and the plan about 50 minutes past. The two new cells cost 12.5
minutes where 6 were planned, because the energy bench now carries both
cells in every run, also in the extra-met1 fault. So the plan does not fit. The largest single item left is the block timing bench with
its fault. Where the budget is short, the places to look are the fault
runs, which repeat the energy bench at all three corners for the extra-met1
fault, the 5 x 5 characterisation of the adder, which is most of the
build, and the pin access of the block flow, which the long li1 input pins
of the adder make slow.
