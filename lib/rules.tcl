# Rule values of sky130A in um, taken from the kit's Magic deck (sky130A.tech)
# where it is stricter than the written rules.
namespace eval rules {
    variable grid 0.005

    # metals
    variable m1_width 0.14
    variable m1_spacing 0.14
    variable m1_area 0.083
    variable m2_width 0.14
    variable m2_spacing 0.14
    variable m2_area 0.0676
    variable m3_width 0.3
    variable m3_spacing 0.3
    variable m3_area 0.24
    variable m4_width 0.3
    variable m4_spacing 0.3
    variable m4_area 0.24
    variable m5_width 1.6
    variable m5_spacing 1.6
    variable m5_area 4.0

    # vias as Magic draws them, cut and both enclosures included
    variable via1_size 0.26
    variable via2_size 0.28
    variable via3_size 0.32
    variable via4_size 1.18

    # mim capacitor
    variable capm_width 1.0
    variable capm_spacing 0.84
    variable capm_plate_spacing 1.2
    variable capm_m3_enclosure 0.14
    variable capm_contact_size 0.32
    variable capm_contact_enclosure 0.08
    variable capm_via2_spacing 0.1
    # capm.11 is 0.5 um in the rule table, but Magic's deck asks 1.34 um
    variable capm_unrelated_m3 1.34

    # transmission gate
    # metal 1 past an mcon on every side, and on one pair of opposite sides (m1.4, m1.5)
    variable mcon_reach 0.03
    variable mcon_end 0.06
    # metal past Magic's via1 and via2 on every side (via.5a, m2.5, via2.4a)
    variable via1_reach 0.03
    variable via2_reach 0.045

    # capacitor array
    # metal past Magic's via2 on metal3, via3 on metal3 and metal4, via4 on metal5 (met3.4, via3.5, met4.3, met5.3)
    variable via2_m3_reach 0.025
    variable via3_m3_reach 0.03
    variable via3_m4_reach 0.005
    variable via4_m5_reach 0.12

    # rows of transistor units
    variable diffusion_spacing 0.27
    variable poly_spacing 0.21

    # guard ring
    variable licon_size 0.17
    variable ring_band 0.41
    # n-well past an n-tap (nwell.7 asks 0.18)
    variable nwell_tap_enclosure 0.18
    # The contacts keep their spacing (licon 0.17 um, mcon 0.19 um) at any
    # side of 1 um or more only from this pitch up.
    variable ring_pitch_least 0.5
}
