# sc16_dpand2_1 layout, written to $OUT/sc16_dpand2_1.mag

set cell sc16_dpand2_1
set pins {A_T A_T  A_F A_F  B_T B_T  B_F B_F  E E  X_T X_T  X_F X_F}
set ties {}
set joins {}

array set input_level {B_T 1.87  B_F 2.21  A_T 2.89  A_F 3.23  E 3.91}
set data_inputs {A_T A_F B_T B_F}
set local_inputs {E}

# Both pairs swap levels on the axis, so that each rail spends half of its
# length on each level of its pair.
set twisted {{B_T B_F} {A_T A_F}}
set twist_block 0
set twist_place axis

# The AND is not its own dual, so no net map turns one half into the
# other. Both halves hold the same devices at the same places with the
# rails of each pair swapped, and the right half names its own nets. The
# left half holds n1 and m1, the right half n0 and m0, each node with one
# contact inside a strip and one at a strip end. dx_t and dx_f cross the
# axis on N1 and N2, so the nodes of the right half run on P. n1 runs on
# P too, and m1 takes a dummy link to match it.
set blocks {}
lappend blocks {
    name and
    half 6.21
    nfet {
        {0.65 scnmos {{d VGND c} {g E} {d xfoot c} {g B_T} {d n1 c} {g A_F} {d dx_f c} {g A_T} {d m1 c}}}
        {0.65 scnmos {{d n1 c} {g A_T} {d dx_t c} {g A_F} {d m1 c} {g VGND} {d VGND c}}}
    }
    gaps {0.27}
    pfet {
        {scpmos 0.42 0.15 E {n1 1.44 VPWR 1.92}}
    }
    tracks {dx_t N1 dx_f N2 n1 P m1 N2}
    bridges {xfoot}
    dummies {m1 3.40 m1 1.895 dx_f 1.44}
    extend {}
    group {node dx_t out X_T signal E supply 3.42 before m1 pin_y 0.85}
    right {
        nfet {
            {0.65 scnmos {{d VGND c} {g E} {d xfoot c} {g B_F} {d n0 c} {g A_T} {d dx_f c} {g A_F} {d n0 c}}}
            {0.65 scnmos {{d m0 c} {g A_F} {d dx_t c} {g A_T} {d m0 c} {g VGND} {d VGND c}}}
        }
        pfet {
            {scpmos 0.42 0.15 E {n0 1.44 VPWR 1.92}}
        }
        tracks {dx_t N1 dx_f N2 n0 P m0 P}
        dummies {}
        group {node dx_f out X_F signal E supply 3.42 before m0 pin_y 0.85}
    }
}

set mirror {A_T A_F A_F A_T B_T B_F B_F B_T X_T X_F X_F X_T dx_t dx_f dx_f dx_t}

source ../tech/magic/dualrail.tcl
