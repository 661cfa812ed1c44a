# sc16_dpfa_1

`sc16_dpfa_1` is the dual-rail precharge full adder of the carry-save rows. Its
carry pair is evaluated by EC and its sum pair by ES, so that in a row of the
multiplier the sum can wait one chain stage longer than the carry. Each output
rail is a footed domino stage: a pfet precharges the dynamic node while its
evaluate pin is low, an nfet network pulls one of the two nodes of a pair low
while the pin is high, an inverter drives the rail, and an hvt half keeper,
gated by the rail, holds the node that stays high.

## Function

| EC, ES | outputs |
|---|---|
| EC low | CO_T = CO_F = 0 |
| EC high, inputs valid | CO_T = maj(A, B, CI), CO_F its complement |
| ES low | S_T = S_F = 0 |
| ES high, inputs valid | S_T = A xor B xor CI, S_F its complement |

An input pair is valid when exactly one rail is high and is the spacer when
both are low. A pair never has both rails high. Neither network conducts
before every input pair it reads has left the spacer.

## Pins

| pin | direction | function |
|---|---|---|
| A_T, A_F, B_T, B_F, CI_T, CI_F | input | operand and carry-in pairs |
| EC | input | carry evaluate, high to evaluate |
| ES | input | sum evaluate, high to evaluate |
| CO_T, CO_F | output | carry pair |
| S_T, S_F | output | sum pair |
| VPWR, VGND | supply | 1.8 V and ground rails |
| VPB, VNB | bias | n-well and substrate, tied by `sc16_tap_1` |

## Circuit

The carry network is one shared decision diagram with CI next to the feet, B in
the middle and A at the dynamic nodes. The sum network is a differential XOR3
tree of the data rails. Every path from a foot to a dynamic node passes three
input devices, one of each pair. Each rail side of a network has a foot of its
own (`cfoot_t`, `cfoot_f`, `sfoot_t`, `sfoot_f`), which lets the layout mirror
the two sides exactly. The study below shows that split feet keep some memory:
the foot picked by the last CI is pulled up while CI is still valid after the
evaluate edge falls, and is then left floating.

| device | W/L (um) | count |
|---|---|---|
| network and foot nfet_01v8 | 0.65/0.15 | 26 |
| precharge pfet_01v8 | 0.42/0.15 | 4 |
| output inverter pfet_01v8 | 1.00/0.15 | 4 |
| output inverter nfet_01v8 | 0.42/0.15 | 4 |
| keeper pfet_01v8_hvt | 0.84/1.00 | 4 |

That is 42 transistors, against 28 in `sky130_fd_sc_hd__fa_1`.

## Internal nodes

Internal nodes on the held side of a network keep whatever level the last
cycles left, so the charge drawn in a cycle depends on the data. We compared
ways of setting them each cycle at schematic level, tt, 25 C, on all 64 ordered
input transitions, with all data before EC and with each pair in turn arriving
150 ps after EC. `doc/study/README.md` has the benches, the commands and every
row; the main ones are below.

| variant | transistors | NED %, worst order | NSD %, worst order | mean fJ, data early |
|---|---|---|---|---|
| base, one foot per network | 40 | 4.94 | 1.58 | 153.4 |
| base, feet split (this layout) | 42 | 5.25 | 1.63 | 152.7 |
| precharge pfet on every internal node | 49 | 6.86 | 2.54 | 162.9 |
| discharge nfet on every internal node in precharge | 53 | function fails | | |
| complement nodes and internal precharge, feet on one node (V3t) | 60 | 0.62 | 0.29 | 169.7 |

Precharging the internal nodes alone makes the cell worse, because the number
of carry internal nodes that discharge still goes from two to four with the
data, now from the full supply. V3t adds three partner nodes to the carry
diagram, each always on the other side from `cm`, `cc1` or `cc0`, so exactly
four carry nodes fall every cycle, and precharges every internal node. It
reaches half of both limits (NED 1.5 %, NSD 0.5 %) in every data order with the
most margin of the variants that do, and it is as fast as the base.

The layout below still follows the base network with split feet. V3t adds six
nfets and twelve pfets whose drains reach internal nodes of the nfet row, and
whether it holds at the other two CI corners and after extraction is the work
of the energy-balance study. The layout is redrawn to the network chosen there.

## Layout

`mag/sc16_dpfa_1.mag` is written by the Magic script `mag/draw/sc16_dpfa_1.tcl`
(`make draw`), and the sign-off checks on every run that the committed file is
what the script draws today. The cell is mirror-symmetric about its vertical
centre line. The left half holds the true side of every pair and the right half its mirror
image, so the two dynamic nodes, the two output rails and the internal nodes of
each pair see the same diffusion and wiring. The nodes shared by both sides
(`cm` of the carry, `sp0` and `sp1` of the sum) sit on the centre line or are
joined by a line that crosses it.

All nfets sit in one row at the bottom of the cell and all pfets in one row at
the top. The space between them is a routing channel. Gate inputs run on li1
lines on seven levels of the pin grid (y = 1.53 to 3.57 um), reached from the
gates by poly stubs, and internal nodes run on met2 lines, reached from the
diffusion contacts by met1 stubs. Each evaluate pin drives its two feet and
its two precharge pfets from one poly column that runs from the nfet row to
the pfet row. Gates sit 0.48 um apart, so that poly contacts of neighbouring
gates can sit on neighbouring levels.

The two rails of an input pair cross the centre line on different levels. Their
lines have the same length, but each has its own neighbours and its own stub
lengths, so the two rails of a pair do not carry the same capacitance (case C4
of the design review). EC lies between the A and B lines and ES
between the B and CI lines, so that no two data pairs run side by side. The CI
pair shares one level, each rail on its own half.

| figure | sc16_dpfa_1 | sky130_fd_sc_hd__fa_1 | source |
|---|---|---|---|
| width x height (um) | 18.40 x 5.44 | 7.36 x 2.72 | LEF |
| area (um2) | 100.1 | 20.0 | sign-off run, lvs figure `sc16_dpfa_1.area_um2` |
| transistors | 42 | 28 | schematics |

The area is five times that of `fa_1` and misses the 50 um2 stretch bound of
the specification (row `dpfa_area`, which the sign-off run prints as missed at
114.4 um2 over the cell's bounding box with its n-well). The width is set by
the 30 nfets in a single row. A second nfet row would halve it, but then the
gates of the lower row cannot reach the channel, and the seven input lines and
the node lines no longer fit in the 5.44 um height. That compaction is left
for a later layout.
