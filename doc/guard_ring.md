# Guard ring

## Design

A guard ring is a closed band 0.41 um wide around an inner box. Tap diffusion, local interconnect and metal 1 each cover the whole band. Contacts (licon and mcon, 0.17 um squares) sit on the band's centre line, one at every corner and the rest spread evenly, never further apart than the ring's pitch. A p-tap ring ties the substrate to VSS around n-channel devices. An n-tap ring ties an n-well to VDD around p-channel devices, and its well covers the ring and everything inside it, 0.18 um past the band.

The procedure `guard_ring::ring` draws a ring around a given inner box into the cell being drawn and declares it to the ring-continuity check. The differential pair and the cascoded mirror draw their rings with it, and the stand-alone ring cells are drawn the same way. The generator is lib/guard_ring.tcl and the subcircuits are in lib/guard_ring.spice.

## Ports

| port | layer | meaning |
|---|---|---|
| VSS | metal 1 | the net of a p-tap ring |
| VDD | metal 1 | the net of an n-tap ring |

Inside a pair or a mirror the ring takes that cell's net name instead (B of a pair, the rail of a mirror).

## Parameters

The table is printed by `tclsh doc/parameters.tcl guard_ring` from the generator's defaults.

| parameter | default | meaning |
|---|---|---|
| width | 6 | inner width of the ring in um |
| height | 4 | inner height of the ring in um |
| tap | p | p for a p-tap ring to VSS, n for an n-tap ring in n-well to VDD |
| pitch | 0.5 | largest centre-to-centre distance between neighbouring contacts in um |

The pitch is at least 0.5 um, the least at which the even spread keeps the licon spacing of 0.17 um and the mcon spacing of 0.19 um on a side of 1 um or more.

## Generated cells

| cell | outside |
|---|---|
| ring_p_w6_h4_p0p5 | 6.82 um by 4.82 um |
| ring_n_w6_h4_p0p5 | 6.82 um by 4.82 um, with its well 7.18 um by 5.18 um |

## Ring-continuity check

Sign-off does not judge that a ring is closed, so check/ring_continuity.py does, on the GDS and the declarations that the build writes into build/rings. For each declared ring it clips the tap (under its implant), the local interconnect and the metal 1 to the declared band and requires each to be one closed loop around the inner box. It requires the well to cover an n-tap ring's band, and it measures the largest gap between neighbouring licon and between neighbouring mcon along the centre line against the declared pitch. It prints one line a ring and exits non-zero on an open ring or on input that it cannot read. `make rings` runs it on every cell of the pair, mirror and ring generators, and the fault ring_gap of signoff/primitives.toml, which leaves one side out of every ring, must make it fail.

The check judges position and closure only. It does not judge the net that a ring is on, which lvs does for the pair and mirror cells, nor a foreign wire that happens to close a gap within the band.

## Verification

Each result is from `signoff run signoff/primitives.toml` and `make rings` at the commit that last changed this page.

| cell | drc | lvs | ring check, largest contact gap |
|---|---|---|---|
| ring_p_w6_h4_p0p5 | pass | not judged (see below) | closed, 0.495 um |
| ring_n_w6_h4_p0p5 | pass | not judged (see below) | closed, 0.495 um |

signoff's lvs fails a schematic that holds no device, and a lone ring has none. The two rows stay in signoff/pending with a reason that starts with "tool:", and the ring-continuity check stands in for them.
