# Capacitor array

## Design

The array holds every capacitor of a block in one common-centroid grid of sky130_fd_pr__cap_mim_m3_1 units at a 6 um pitch, inside a ring of dummy units. The unit capacitor Cu is 3 um by 3 um. The trim unit Ct is 1 um by 1 um, the least that capm.1 allows, and is painted directly because the kit's device generator stops at 2 um. Each group has one top node and one bottom node, and each bit of a trim bank switches a binary group of Ct units whose top plates join the group's top node and whose bottom plates form the bit's own node.

The upper half of each column holds one group in a run from the array's edge, and the lower half is its image through the centre, so that every group's centroid lies at the centre. No top plate passes a foreign bottom plate. Top-plate buses run on metal 5 and bottom-plate buses on metal 1, outside the ring at both ends of the array. The top buses lie in the order K1, CA, CB, K2, K3, K0, so that each switched top plate faces only nets of its own integrator and the two virtual grounds CA and CB face each other. A top plate that faces the other integrator keeps, when its switch opens, a charge set by the two amplifiers' unsettled virtual grounds, and loses it in the next phase (see "Extracted loss study" in the biquad's page). The generator refuses a plan in which a group's centroid lies more than half a pitch from the centre, and its report gives every net's offset.

The generator is lib/capacitor_array.tcl. The small test array's subcircuit is hand-written in lib/capacitor_array.spice, and the biquad's array is typed out by lib/capacitor_array_netlist.tcl into lib/capacitor_array_full.spice.

## Ports

| port | meaning |
|---|---|
| NAME_TOP | top plate (capm) of group NAME, facing a virtual ground |
| NAME_BOT | bottom plate (metal 3) of the fixed part of group NAME, facing the driven side |
| NAME_Bk | bottom plate of bit k of the trim bank of group NAME |
| DUMMY | both plates of every dummy unit |

## Parameters

The table is printed by `tclsh doc/parameters.tcl capacitor_array` from the generator's defaults.

| parameter | default | meaning |
|---|---|---|
| groups | none | capacitor groups in placement order, each a name of capitals and digits and its count of unit capacitors Cu |
| banks | none | trim banks, each a group's name and a pair of its bit count and its step in trim units Ct |
| fixed | none | fixed trim units Ct, each a group's name and a count that joins the group's bottom node |

## Generated cells

| cell | use | size | largest centroid offset |
|---|---|---|---|
| capacitor_array_cau4_cbu4t2 | small test array, two groups of 4 Cu and a two-bit bank | 43.20 um by 48.60 um | 0.42 pitch (CB_B0) |
| capacitor_array_cau50_cbu117_k1u24t5_k2u52t6s2_k3u2t4_k0u2f3 | the biquad's array | 162.20 um by 170.20 um | 0.42 pitch (K1_B0) |

The sizes and offsets are from the generator's reports, written by `make capacitor_array` into build/reports. A bit of one Ct cannot sit at the centre of a symmetric array, so its offset is the largest.

## Characterisation

Each figure is from `signoff run signoff/primitives.toml` on the extracted layout at the commit that last changed this page. The coupling is read from the extracted netlist by bench/array_coupling.py, which no corner changes.

| row | figure | limit | value |
|---|---|---|---|
| array_coupling_small | largest parasitic capacitance from a group's top net to another group's bottom net, small array | at most 0.5 fF | 0.036 fF |
| array_coupling | the same in the biquad's array | at most 0.5 fF | 0.182 fF |

Magic extracts the MIM from the capm and metal 3 plane order and puts Ct against Cu about 2% high, so the calibration is planned to take the bank weights from the drawn sizes and the kit's model at the corner.
