# Single transistor

## Design

The cell is one kit transistor inside its own guard ring, for the places where a circuit needs a lone device, such as a bias diode, a MOS decoupling capacitor or a start-up device. It is drawn as one row of two-finger units. Each unit shares its drain column between its two fingers and has its sources at both ends, and all gate pads face up, joined by a metal 1 rail. When dummies is not 0, a dummy unit stands at each end of the row. Its columns run down to the ring and its gate pads up to it, so it is off and wholly on the rail.

Every net has a metal 2 line along the row that runs out through the ring on both sides. The drain line passes through the middle of the contact columns with a via on each drain column. The source line lies under the diffusion, and the source columns reach down to it. The gate line lies on the gate rail. The rail's line lies on the ring's bottom side, joined to the ring by a via at least every micron. An n-channel cell sits in a p-tap ring to VSS and a p-channel cell in an n-tap ring in n-well to VDD, and the ring is the rail and the body.

The parameter connect sets how the device is wired. A device has all four lines. In a diode the source columns run down to the ring, and each drain column rises in metal 1 to the gate rail, so the drain line also carries the gate. In a capacitor every column runs down to the ring, so drain, source and body are the rail and the gate is the other plate.

The generator is lib/transistor.tcl and the subcircuits are in lib/transistor.spice. The row of units is drawn with the helpers in lib/units.tcl and the ring with the guard ring's procedure.

## Ports

| connection | port | layer | meaning |
|---|---|---|---|
| device | D | metal 2 | drain |
| device | G | metal 2 | gate |
| device | S | metal 2 | source |
| diode | D | metal 2 | drain and gate |
| capacitor | G | metal 2 | gate, the capacitor's plate |
| all | VSS or VDD | metal 2 | rail and body, the guard ring, and in a capacitor also drain and source |

Each port is a metal 2 line 0.32 um tall that runs from the cell's left edge to its right edge, 0.5 um past the ring's band on both sides, with its label on the left 0.5 um. The port order of each subcircuit is that of the table, with the rail last.

## Parameters

The table is printed by `tclsh doc/parameters.tcl transistor` from the generator's defaults.

| parameter | default | meaning |
|---|---|---|
| type | nfet_01v8 | kit device, one of nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt |
| w | 2 | finger width in um |
| l | 1 | gate length in um |
| units | 1 | two-finger units of the device |
| dummies | 2 | dummy fingers at each end of the row |
| connect | device | device with ports D G S, diode with the gate on the drain, or capacitor with drain and source on the rail |

The finger is 0.42 um to 20 um wide. On a finger under 0.6 um the source line moves further down, so that it keeps the metal 2 spacing from the drain line. The gate is 0.3 um to 8 um long, and at least 0.35 um for pfet_01v8_lvt. Under 0.3 um the kit puts every other gate pad under the diffusion, where the source line and the columns to the rail run.

## Generated cells

The cells are those of the bias network. The size is the cell's bounding box in Magic, from the layouts that `make transistor` builds.

| cell | use | fingers | size |
|---|---|---|---|
| mos_n_w7_l6_u1_diode_d2 | the diode of the cascode bias CBN | 2 of 7 um by 6 um | 41.970 um by 9.390 um |
| mos_p_w7_l4_u1_diode_d2 | the diode of the cascode bias CBP | 2 of 7 um by 4 um | 29.970 um by 9.795 um |
| mos_n_w7_l4_u2_capacitor_d0 | decoupling of a bias line to VSS | 4 of 7 um by 4 um | 20.830 um by 9.390 um |
| mos_p_w7_l4_u2_capacitor_d0 | decoupling of a bias line to VDD | 4 of 7 um by 4 um | 20.830 um by 9.795 um |
| mos_n_w1_l1_u1_d2 | the start-up branch's device | 2 of 1 um by 1 um | 11.970 um by 3.390 um |

The next table gives the height of each port line's centre above the bounding box's bottom edge. In the GDS of an n-channel cell the p implant around the ring reaches 0.125 um past the box at the top and bottom, so there every height is 0.125 um more.

| cell | D | G | S | rail |
|---|---|---|---|---|
| mos_n_w7_l6_u1_diode_d2 | 4.540 um | | | 0.205 um |
| mos_p_w7_l4_u1_diode_d2 | 4.720 um | | | 0.385 um |
| mos_n_w7_l4_u2_capacitor_d0 | | 8.315 um | | 0.205 um |
| mos_p_w7_l4_u2_capacitor_d0 | | 8.540 um | | 0.385 um |
| mos_n_w1_l1_u1_d2 | 1.540 um | 2.315 um | 0.880 um | 0.205 um |

`signoff run signoff/primitives.toml --only drc,lvs,pex` passes drc, lvs and pex on all five cells. No characterisation row of signoff/primitives.toml judges them.
