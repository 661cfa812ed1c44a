# sc16_inv_2 layout, written to $OUT/sc16_inv_2.mag

set cell sc16_inv_2
set pins {A A  Y Y}
set ties {}
set joins {}

array set input_level {A 2.55}
set data_inputs {}
set local_inputs {A}
set twisted {}
set mirror {}

# Two fingers each side of a shared VGND and VPWR contact on the axis. The
# outer drains join on N1 and reach their pfets by links, and the input
# pin sits on the axis between the two gate contacts.
set blocks {}
lappend blocks {
    name inverter
    half 1.15
    nfet {
        {0.65 scnmos {{d VGND c} {g A} {d Y c}}}
    }
    gaps {}
    pfet {
        {scpmos 1.00 0.15 A {VPWR 0 Y 0.48} 4.20}
    }
    tracks {Y N1}
    dummies {}
    extend {}
    output {Y 0.85}
}

source ../tech/magic/dualrail.tcl
