# sc16_dpfa_1

<!-- written by char/datasheet.tcl at commit 9ac5392; do not edit -->

sc16_dpfa_1 is a dual-rail precharge full adder. Its carry pair is evaluated by EC and its sum pair by ES. While an evaluate pin is low, both rails of its output pair are low (the spacer). After the evaluate pin rises, exactly one rail of the pair rises once every input pair has left the spacer, and it stays high until the evaluate pin falls, even if the inputs return to the spacer first, as they do while the precharge ripples down the chain. The discharged dynamic node behind the rail then floats, so the rail holds for a short time only, not over a long evaluate phase at high temperature.

| pin | direction | function |
|---|---|---|
| A_T A_F, B_T B_F, CI_T CI_F | input | operand pairs, rails low in precharge |
| EC | input, clock | evaluates the carry pair, precharges it while low |
| ES | input, clock | evaluates the sum pair, precharges it while low |
| CO_T CO_F | output | carry, A B + A CI + B CI |
| S_T S_F | output | sum, A xor B xor CI |
| VPWR VGND VPB VNB | supply | |

## Figures

Delays are at 10 fF on every output with a 100 ps input slew (20 to 80 %), timed at 50 %, and are the slowest side state of each kind of arc. The delays of sc16_dpfa_1 are read from the committed Liberty (lib/, char/char.tcl on the extracted netlist). Those of sky130_fd_sc_hd__fa_1 come from ngspice runs of its extraction by signoff extract, made by char/datasheet.tcl.

Energies and the balance figures come from the energy bench (the sign-off stage of the CI run of commit 392f0ef) on both extractions, over the 64 ordered transitions on a 4 ns cycle. A cycle runs from one falling evaluate edge to the next, so it holds the precharge after the word before and the evaluation of this one, with 10 fF on every output, ES 0.6 ns after EC and the inputs back at the spacer 0.2 ns after the evaluate pins fall. The data are valid 0.6 ns before EC, or one pair 150 ps after EC in a late order, and NED and NSD are those of the worst of the four orders. They depend on this window and timing. Counted over one word's evaluation and its own precharge, NSD comes out higher, and with the inputs at the spacer before the evaluate pins fall and the data later, both do.

| figure | tt 25 C | ss 125 C | ff 125 C |
|---|---|---|---|
| sc16_dpfa_1 EC rise to carry rail (ps) | 420 | 545 | 366 |
| sc16_dpfa_1 last data rail to carry rail (ps) | 426 | 544 | 369 |
| sc16_dpfa_1 ES rise to sum rail (ps) | 331 | 437 | 299 |
| sc16_dpfa_1 last data rail to sum rail (ps) | 334 | 435 | 301 |
| sc16_dpfa_1 EC fall to carry rail low (ps) | 254 | 322 | 200 |
| sc16_dpfa_1 ES fall to sum rail low (ps) | 237 | 300 | 190 |
| sky130_fd_sc_hd__fa_1 input to COUT rise (ps) | 250 | 324 | 222 |
| sky130_fd_sc_hd__fa_1 input to COUT fall (ps) | 517 | 657 | 379 |
| sky130_fd_sc_hd__fa_1 input to SUM rise (ps) | 652 | 835 | 490 |
| sky130_fd_sc_hd__fa_1 input to SUM fall (ps) | 562 | 723 | 409 |
| sc16_dpfa_1 energy per cycle (fJ) | 251.4 | 262.8 | 261.1 |
| sky130_fd_sc_hd__fa_1 energy per cycle (fJ) | 33.5 | 34.3 | 35.2 |
| sc16_dpfa_1 NED (%) | 2.52 | 2.43 | 2.45 |
| sky130_fd_sc_hd__fa_1 NED (%) | 101.9 | 101.8 | 101.5 |
| sc16_dpfa_1 NSD (%) | 0.65 | 0.63 | 0.62 |
| sky130_fd_sc_hd__fa_1 NSD (%) | 76.8 | 76.8 | 76.6 |

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| sc16_dpfa_1 | 28.520 | 5.440 | 155.15 |
| sky130_fd_sc_hd__fa_1 | 7.360 | 2.720 | 20.02 |

An operation of sc16_dpfa_1 is one precharge and one evaluation of both pairs, so the energy per cycle is also the energy per operation. The figure of sky130_fd_sc_hd__fa_1 is its mean over the same 64 transitions, in which its outputs switch only with the data. EVAL must be low at power-up, because a cell that starts evaluating holds both rails high.
