# CI

CI runs `.ci/run` on a fresh clone. It installs what is missing, checks the
tools, and calls `make test`, which runs four stages one after the other and
stops at the first that fails. `.ci/run` prints the wall time of each stage
from `build/stages.txt`, the time of its own install step and the total, also
when a stage fails, and then the open items of `signoff/pending`.

| stage | what runs | workers |
|---|---|---|
| install | Debian packages (tcl, tcllib, make, patch) where missing, the tool checks, the KLayout Python module | one |
| build | `make -j all`: GDS, LEF and DRC reports from Magic, the redrawn layouts, `signoff extract` of our cells and of fa_1, buf_2 and inv_2, the capacitance table, Liberty at three corners, Verilog | `JOBS`; the characteriser runs one ngspice per core (`CHAR_WORKERS`) and one corner at a time |
| unit | `tests/all.tcl`: every suite in its own `tclsh`, output in `build/tests/`, then the known misses | `TEST_WORKERS` |
| benches | the evaluate-chain bench, twelve ngspice runs | `CHAIN_WORKERS` |
| signoff | `signoff run signoff/sc16.toml`: its checks, our energy, hold and evaluation benches at their corners, and the four faults | the command's own |

Every worker count defaults to `nproc`, which follows `taskset`, and every
ngspice run has one thread. The unit stage fails when a suite fails, exits
non-zero or prints no closing line of tcltest. A known miss that fails is
printed and does not gate. The driver prints the time of each suite.

## Measured split

Wall times in seconds, each on a fresh clone with an empty HOME. Runs on two
cores used `taskset -c 0,1`.

SPLIT

## Where the time goes

On two cores the sign-off takes about half of the run. Inside it the energy
bench is the longest single job: about 200 s at tt and at ss 125 C and, with
the long cycle, 490 s at ff 125 C on Sparse and 285 s on KLU
(`doc/energy_bench.md`, Run time). The extra-met1 fault runs the same bench
again at every corner. The characterisation of sc16_dpfa_1 takes about 240 s
a corner on two workers, nearly all of the build stage.

## Budget

CI must end within 60 minutes on two cores. The share planned for the work
still to come, from the present costs of like parts:

BUDGET
