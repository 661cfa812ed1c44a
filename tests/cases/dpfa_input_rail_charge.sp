* input rail charge of sc16_dpfa_1 through identical drivers
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/sc16_dpfa_1.spice
.subckt drv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
Vdd vdd 0 1.8
Vdrv vdrv 0 1.8
* one driver per input rail; rails rise one after another, cell in precharge
XD1 nat A_T vdrv 0 drv
XD2 naf A_F vdrv 0 drv
XD3 nbt B_T vdd 0 drv
XD4 nbf B_F vdd 0 drv
XD5 nct CI_T vdd 0 drv
XD6 ncf CI_F vdd 0 drv
Vat nat 0 PWL(0 1.8 1n 1.8 1.1n 0 3n 0 3.1n 1.8)
Vaf naf 0 PWL(0 1.8 5n 1.8 5.1n 0 7n 0 7.1n 1.8)
Vb1 nbt 0 1.8
Vb2 nbf 0 1.8
Vc1 nct 0 1.8
Vc2 ncf 0 1.8
Vec EC 0 0
Ves ES 0 0
X1 A_T A_F B_T B_F CI_T CI_F EC ES CO_T CO_F S_T S_F 0 0 vdd vdd sc16_dpfa_1
.control
set num_threads=1
tran 2p 9n
meas tran q_at integ i(Vdrv) from=0.9n to=2.9n
meas tran q_af integ i(Vdrv) from=4.9n to=6.9n
let d = (q_at - q_af)/1.8
print d
.endc
.end
