# Partner capacitance of sc16_dpfa_1

In every evaluation one node of each dual-rail pair falls and its partner is
held, and the next precharge puts back the charge of the one that fell. A
difference in capacitance between the two nodes of a pair therefore becomes a
difference in supply charge between data values. `bench/captable.tcl` reads an
extracted netlist and lists the capacitance of every net beside that of its
partner, so that a layout change which unbalances a pair shows up before the
energy bench is run.

## Running it

    make captable
    tclsh bench/captable.tcl NETLIST PARTNERS ?OUT?

`make captable` extracts the cell and writes `build/captable/sc16_dpfa_1.md`
from `build/extracted/sc16_dpfa_1.spice`. Without OUT the table goes to
standard output. The first line of the table names the command that wrote it,
and the summary line below the table names the pair with the largest
difference in fF and the pair with the largest difference in percent of the
larger total.

The script stops with a non-zero exit and a message naming the file and line
on a missing file, an element other than a capacitor or a device of the three
models below, a line it cannot parse, a value that is not a number, or a net
of the partner list that is not in the netlist. Nets that are in neither a
pair nor a single list are kept in the table as `unlisted`, and are named
below the summary and on standard error.

## Partner lists

A partner list is a Tcl file with one `pair` per line and a `single` line for
the nets shared by both sides.

    pair dco_t dco_f
    pair cm dm
    single EC ES cfoot sfoot

`bench/partners/sc16_dpfa_1.tcl` holds the V3t network of `cdl/sc16_dpfa_1.cdl`:
the rails of every input and output, the two dynamic nodes of each network,
and the internal pairs `cx1`/`cx0`, `cc1`/`dc1`, `cc0`/`dc0`, `cm`/`dm`,
`sc1`/`sc0` and `sp0`/`sp1`, with the feet single.

The pairs were checked at switch level with `captable::check_complements`
(case `complements-schematic` of `tests/captable.test`). With EC and ES high,
each nfet conducts when its input rail is high, and a node falls when it is
connected to VGND. For all eight values of A B CI, exactly one node of every
internal pair falls, and `cfoot` and `sfoot` always fall. For 0 1 1 the
falling carry nodes are `cc1`, `cx1`, `dm` and `dc0`, as in
`doc/study/README.md`. The off nfet on each `dc` node gives it the diffusion
of the CI device of its `cc` partner.

## Components

| column | what is summed |
|---|---|
| wiring | every extracted capacitor on the net, to supplies and to other nets |
| to partner | the capacitors between the net and its partner, already in wiring |
| junction | AS x CJS + (PS - W) x CJSWS + W x CJSWGS of every drain and source on the net, at zero bias |
| overlap | W x (CGSO + CGSL + CF) of every drain and source on the net, the gate overlap seen from the diffusion |
| gate | W x L x Cox + W x (CGSO + CGSL + CF) for each side of every gate on the net |

Supplies (VPWR, VGND, VPB, VNB) get no row. A capacitor or an overlap between
two nets is counted on both. W and L are drawn sizes, and Cox is
3.9 x 8.85418e-12 F/m / TOXE.

The models use PERMOD = 1, so PS and PD include the edge along the gate, and
that edge has its own sidewall value CJSWGS, six times CJSWS on the nfet. We
take the gate edge out of the perimeter as BSIM4 does. A perimeter shorter
than W gives no STI sidewall.

The unit values are the tt values of `nshort_model`, `pshort_model` and
`phighvt_model` in `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`.
They are the same in every bin and are kept in `captable::models`. Case
`models-kit` of `tests/captable.test` compares them with what ngspice reports
for the kit.

| model | CJS F/m2 | CJSWS F/m | CJSWGS F/m | CGSO F/m | CGSL F/m | CF F/m | TOXE m |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1.35e-3 | 3.6735e-11 | 2.3823e-10 | 2.4491e-10 | 0 | 1.4067e-12 | 4.148e-9 |
| sky130_fd_pr__pfet_01v8 | 7.408e-4 | 9.9261e-11 | 2.4006e-10 | 5.2489e-11 | 9.5483e-12 | 1.2e-11 | 4.23e-9 |
| sky130_fd_pr__pfet_01v8_hvt | 7.461e-4 | 9.2783e-11 | 2.4794e-10 | 5.9320e-11 | 7.5139e-12 | 1.2e-11 | 4.23e-9 |

The gate column is an upper bound. For a 0.65/0.15 nfet it gives 1.132 fF,
where ngspice gives 0.985 fF with the channel inverted and 0.570 fF with the
gate at 0 V.

## sc16_dpfa_1 as drawn

`make` writes the table of the landed layout to
`build/captable/sc16_dpfa_1.md`, and `doc/sc16_dpfa_1_captable.md` is the
committed copy (`make views`), which the sign-off compares with the rebuilt
one. On the V3t layout the mirror pairs agree within 0.015 fF. The largest
differences are on `sp0` (0.448 fF above `sp1`), on `dc1` and `dc0`
(0.28 fF above `cc1` and `cc0`), on the A pair (A_F 0.257 fF above A_T), on
the B pair (B_T 0.252 fF above B_F) and on `dm` (0.093 fF above `cm`).
`doc/sc16_dpfa_1.md` explains why capacitance per node
is only part of the energy balance.

## Check against ngspice

The table was compared once with ngspice, on the extracted netlist of the
first layout (base network with split feet).
`tests/cases/captable_node_cap.tcl` flattens the extracted netlist into an
ngspice deck and holds every net with its own voltage source. VPWR and VPB
are at 1.8 V and every other net is at 0 V, so every nfet is off. Each net
under test gets an AC source of 1 V at 1 MHz, and its current gives the
capacitance with its nfet junctions at zero bias, which is the bias of the
table. The same net is also ramped from 0 to 1.8 V, and the charge over 1.8 V
gives the mean capacitance over that swing.

    tclsh tests/cases/captable_node_cap.tcl build/extracted/sc16_dpfa_1.spice build/captable/node_cap cfoot_t cfoot_f cc1 cc0 cx1 cx0 cm sfoot_t sfoot_f sc1 sc0 sp0 sp1

| net | table fF | ngspice AC at 0 V fF | ratio | ngspice charge 0 to 1.8 V fF | ratio |
|---|---|---|---|---|---|
| cfoot_t | 0.974 | 0.981 | 1.008 | 0.779 | 0.800 |
| cfoot_f | 0.974 | 0.981 | 1.008 | 0.779 | 0.800 |
| cc1 | 2.884 | 2.890 | 1.002 | 2.562 | 0.888 |
| cc0 | 2.884 | 2.902 | 1.006 | 2.562 | 0.888 |
| cx1 | 2.709 | 2.714 | 1.002 | 2.387 | 0.881 |
| cx0 | 2.709 | 2.727 | 1.007 | 2.387 | 0.881 |
| cm | 3.726 | 3.741 | 1.004 | 3.276 | 0.879 |
| sfoot_t | 0.973 | 0.981 | 1.008 | 0.778 | 0.800 |
| sfoot_f | 0.973 | 0.981 | 1.008 | 0.778 | 0.800 |
| sc1 | 2.769 | 2.787 | 1.007 | 2.447 | 0.884 |
| sc0 | 2.767 | 2.772 | 1.002 | 2.445 | 0.884 |
| sp0 | 6.350 | 6.366 | 1.003 | 5.960 | 0.939 |
| sp1 | 6.210 | 6.226 | 1.003 | 5.821 | 0.937 |

At zero bias the table is within 0.8 % of ngspice on every internal node,
and the rest is the intrinsic capacitance of the off devices, which the table
leaves out. That part is not the same for the two nodes of a mirror pair
(0.012 fF between `cc1` and `cc0`). The extractor names the drain and source of
mirrored devices the other way round (`cc1` is the drain of two devices and
`cc0` of one), and the model gives an off device a little more intrinsic
capacitance at its source than at its drain. The energy bench on the
extracted netlist will see the same step. Over the full swing the junctions are reverse biased and
the nodes hold 80 % (feet) to 94 % (`sp0`, `sp1`, with more wiring) of the
table value. Case `tiny-ngspice` repeats the AC check on the hand-worked cell
`tests/cases/captable_tiny.spice` within 3 %.

The ngspice check is meaningful only for nets with nfet diffusions alone. A
net with gates reads lower than the table, because the gate column is the
inverted value, and a net on a pfet diffusion has the pfet on at this bias.
