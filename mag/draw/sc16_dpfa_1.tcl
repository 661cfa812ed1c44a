# sc16_dpfa_1 layout, written to $OUT/sc16_dpfa_1.mag

set cell sc16_dpfa_1
set pins {
    A_T A_T  A_F A_F  B_T B_T  B_F B_F  CI_T CI_T  CI_F CI_F  EC EC  ES ES
    CO_T CO_T  CO_F CO_F  S_T S_T  S_F S_F
}
set ties {}
set joins {}

source draw/adder.tcl
source ../tech/magic/dualrail.tcl
