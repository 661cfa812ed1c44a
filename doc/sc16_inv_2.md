# sc16_inv_2

`sc16_inv_2` is the static inverter that drives an evaluate line of the
multiplier. Each stage of the evaluate chain drives its line through two of
them, so the line keeps the polarity of the stage output and is low at
power-up. It is sized as the stand-in that the chain bench has used
(`doc/chain_bench.md`): two pfet_01v8 1.00/0.15 and two nfet_01v8 0.65/0.15
fingers, the device sizes of `sky130_fd_sc_hd__inv_2` with standard-Vt
pfets. A line of the 4x4 block carries about 82 fF, and 95 fF where it also
drives the next stage.

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Pins

| pin | direction | function |
|---|---|---|
| A | input | from the chain stage or the first inverter |
| Y | output | to the second inverter or the evaluate line |
| VPWR, VGND | supply | 1.8 V and ground rails |
| VPB, VNB | bias | n-well and substrate, tied by `sc16_tap_1` |

## Circuit and layout

The schematic is `cdl/sc16_inv_2.cdl`. The layout is drawn by the row-cell
generator (`tech/magic/dualrail.tcl`) from the one static block given in
`mag/draw/sc16_inv_2.tcl`, in li1 and met1 only, 5 sites wide. The two
fingers share a VGND and a VPWR contact on the block's axis, the two
drains join on N1 and reach their pfets by links, and the input pin sits on
the axis between the two gate contacts, clear of the links for the router's
pads. The pfets sit 0.03 um lower than the other pfet rows, as the adder's
output inverters do, to keep the poly spacing to the flipped row above.

## Beside the kit cell

From `tclsh char/kit_report.tcl tt_025C_1v80` at commit 1ba524f, on the
extraction that `signoff extract` writes for both cells, tt 25 C, 100 ps
input slew (20 to 80 %), delays at 50 %:

| figure | sc16_inv_2 | sky130_fd_sc_hd__inv_2 |
|---|---|---|
| width x height (um) | 2.30 x 5.44 | 1.38 x 2.72 |
| area (um2) | 12.51 | 3.75 |
| A to Y at 10 fF, rise / fall (ps) | 81 / 59 | 96 / 56 |
| A to Y at 95 fF, rise / fall (ps) | 316 / 200 | 412 / 198 |
| input capacitance of A (fF) | 5.35 | 4.68 |
| energy per rise and fall of A at 10 fF (fJ) | 45.2 | 41.0 |
| energy per rise and fall of A at 95 fF (fJ) | 322.4 | 318.4 |

The rise is faster than the kit cell's because our pfets are standard-Vt
where the kit uses hvt ones. The cell is 3.3 times the kit cell's area,
because our row is twice as tall and the input pin needs a column clear of
the drain links. The Liberty tables of `sc16_inv_2` run to 120 fF, so that a
full evaluate line lies inside them (`loads` in `char/cells/sc16_inv_2.tcl`).
The input capacitance was checked against a hand figure from the gate area
and the kit's oxide thickness plus the extracted wiring on A (5.15 fF, in
`tests/char.test`).
