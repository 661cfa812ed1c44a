* input rail charge of sc16_dpfa_1 through identical drivers
* run from the project root: sed "s#PDK_ROOT#$PDK_ROOT#" FILE | ngspice -b
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/sc16_dpfa_1.spice

.subckt drv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

Vdd vdd 0 1.8
Vdrv vdrv 0 1.8

* A and B rails rise one at a time; CI at the spacer, cell in precharge
XD1 nat A_T vdrv 0 drv
XD2 naf A_F vdrv 0 drv
XD3 nbt B_T vdrv 0 drv
XD4 nbf B_F vdrv 0 drv
XD5 nct CI_T vdd 0 drv
XD6 ncf CI_F vdd 0 drv
Vat nat 0 PWL(0 1.8 1n 1.8 1.1n 0 3n 0 3.1n 1.8)
Vaf naf 0 PWL(0 1.8 5n 1.8 5.1n 0 7n 0 7.1n 1.8)
Vbt nbt 0 PWL(0 1.8 9n 1.8 9.1n 0 11n 0 11.1n 1.8)
Vbf nbf 0 PWL(0 1.8 13n 1.8 13.1n 0 15n 0 15.1n 1.8)
Vct nct 0 1.8
Vcf ncf 0 1.8
Vec EC 0 0
Ves ES 0 0
X1 A_T A_F B_T B_F CI_T CI_F EC ES CO_T CO_F S_T S_F 0 0 vdd vdd sc16_dpfa_1

.control
set num_threads=1
tran 2p 17n
meas tran q_at integ i(Vdrv) from=0.9n to=2.9n
meas tran q_af integ i(Vdrv) from=4.9n to=6.9n
meas tran q_bt integ i(Vdrv) from=8.9n to=10.9n
meas tran q_bf integ i(Vdrv) from=12.9n to=14.9n
.endc
.end
