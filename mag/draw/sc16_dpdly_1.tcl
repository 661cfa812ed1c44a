# sc16_dpdly_1 layout, written to $OUT/sc16_dpdly_1.mag
#
# The adder tied to A B CI = 1 1 0, the slowest E-to-Z combination at tt
# and ss 125 C (doc/study/stage_ties.tcl). The carry is 1, so CO_T drives
# the sum evaluate line, and the sum is 0, so S_F is the output.

set cell sc16_dpdly_1
set pins {EC E  S_F Z}
set ties {A_T VPWR  A_F VGND  B_T VPWR  B_F VGND  CI_T VGND  CI_F VPWR}
set joins {ES CO_T}

source draw/adder.tcl
source ../tech/magic/dualrail.tcl
