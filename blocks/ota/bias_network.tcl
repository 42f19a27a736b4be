source [file join [file dirname [file normalize [info script]]] .. .. lib load.tcl]

set cells {
    reference_n mirror_n_w7_l1_nlvt_w7_l1_i1c2_o1c2_1c2_d2
    reference_p mirror_p_w7_l0p5_p_w7_l0p5_i2c2_o2c2_d2
    diode_cbn mos_n_w7_l6_u1_diode_d2
    diode_cbp mos_p_w7_l4_u1_diode_d2
    start mos_n_w1_l1_u1_d2
    decouple_vgn mos_n_w7_l4_u2_capacitor_d0
    decouple_cbn mos_n_w7_l4_u2_capacitor_d0
    decouple_vgp mos_p_w7_l4_u2_capacitor_d0
    decouple_cbp mos_p_w7_l4_u2_capacitor_d0
}

# Cells side by side stand this far apart, and the n-wells of PMOS cells
# side by side keep more than 1.27 um (nwell.2a), since each cell's box
# reaches 0.32 um past its well.
set gap 1.5
# rings of two cells stacked on one rail
set stack 0.6
set track 1.2
set pitch 1.0
set margin 0.6
set rail 1.5
set wire 0.4
set band $rules::ring_band
set well $rules::nwell_tap_enclosure
set half [expr {$rules::via1_size / 2.0 + $rules::via1_reach}]

# A line of a placed cell carried out to x in metal 2 and up to metal 3
# there. A via 2 on a line 0.14 um below the next shifts 0.03 um down, so
# that its wider pad keeps the metal 2 space.
proc tap {placed name x {shift 0}} {
    set port [helpers::placed_port $placed $name]
    lassign $port - x0 - x1
    set y [helpers::middle $port]
    set end [expr {$x < $x0 ? $x0 : $x1}]
    set reach [expr {$x < $x0 ? -0.2 : 0.2}]
    helpers::horizontal metal2 $end [expr {$x + $reach}] $y [expr {2 * $::half}]
    helpers::via2 $x [expr {$y + $shift}]
    expr {$y + $shift}
}

# The far end of a line that a transistor cell labels at its left end only.
proc far_end {placed name} {
    lassign [helpers::placed_port $placed $name] layer x0 y0 x1 y1
    set box [dict get $::boxes [dict get $placed cell]]
    set width [expr {[lindex $box 2] - [lindex $box 0]}]
    list $layer [expr {$x0 + $width - ($x1 - $x0)}] $y0 [expr {$x0 + $width}] $y1
}

# A cell's box in its own frame, and where its sides go when it is placed
# beside x or after a cell that starts at x.
proc size {name side} {
    set box [dict get $::boxes [dict get $::cells $name]]
    lindex $box [lsearch {x0 y0 x1 y1} $side]
}

proc beside {name x} {
    expr {$x - [size $name x0]}
}

proc after {name x} {
    expr {$x + [size $name x1] - [size $name x0] + $::gap}
}

# Depth of a PMOS cell below its ring's outer edge, and its ring's height.
proc depth {name} {
    expr {[size $name y1] - [size $name y0] - $::well}
}

proc ring_height {name} {
    expr {[size $name y1] - [size $name y0] - 2 * $::well}
}

# A placed cell's ring, its outer edge, from its box less the lines that
# run out 0.5 um at the ends and the n-well of a PMOS cell.
proc outer {name} {
    lassign [dict get $::boxes [dict get $::cells $name]] x0 y0 x1 y1
    if {[string match *_p_* [dict get $::cells $name]]} {
        set y0 [expr {$y0 + $::well}]
        set y1 [expr {$y1 - $::well}]
    }
    set placed [set ::$name]
    lassign [helpers::placed_point $placed [expr {$x0 + 0.5}] $y0] ax ay
    lassign [helpers::placed_point $placed [expr {$x1 - 0.5}] $y1] bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# A line's metal 3 falls or rises at x to its net's track.
proc land {net x y} {
    set y_track [dict get $::tracks $net]
    helpers::vertical metal3 $x $y $y_track $::wire
    helpers::via3 $x $y_track
    lappend ::reach($net) $x
}

file mkdir build/gds build/mag
cellname rename (UNNAMED) bias_network
load bias_network

# sizes
set boxes [dict create]
dict for {name cell} $cells {
    if {![dict exists $boxes $cell]} {
        dict set boxes $cell [helpers::measure $cell]
    }
}

# placement
# The two reference mirrors share their right ends, where a column of
# metal 3 lines joins their outputs and cascode lines. The n mirror and the
# diode of CBN stand on the VSS rail, and the n-line capacitors on the
# diode's ring. The p mirror, the diode of CBP and the VGP capacitor hang
# upside down from the VDD rail, and the CBP capacitor from the diode's
# ring. The start-up device sits under the VGP capacitor, clear of its
# n-well. A channel of four metal 4 tracks, one a net, runs between the
# rows to the right side.
set x_vgp [expr {$track - 0.4}]
set x_cbn [expr {$x_vgp + $track}]
set x_cbp [expr {$x_cbn + $track}]
set column [expr {$x_cbp + $track}]

# n row
set at(reference_n) [list [expr {-[size reference_n x1]}] 0 ""]
set vss_outside [size reference_n y0]
set y [expr {$vss_outside - [size diode_cbn y0]}]
set at(diode_cbn) [list [beside diode_cbn $column] $y ""]
set y [expr {$y + [size diode_cbn y1] + $stack - [size decouple_cbn y0]}]
set at(decouple_cbn) [list [beside decouple_cbn $column] $y ""]
set at(decouple_vgn) [list [beside decouple_vgn [after decouple_cbn $column]] $y ""]
set n_top [expr {max([size reference_n y1], $y + [size decouple_vgn y1])}]

# channel
set tracks [dict create]
set y [expr {$n_top + $gap + $pitch / 2.0}]
foreach name {CBN CBP VGP IBIAS} {
    dict set tracks $name $y
    set y [expr {$y + $pitch}]
}
set p_bottom [expr {$y - $pitch / 2.0 + $gap}]

# p row
set drop [expr {[ring_height diode_cbp] + $stack + [depth decouple_cbp]}]
set vdd_outside [expr {$p_bottom + max([depth reference_p], $drop)}]
foreach name {reference_p diode_cbp decouple_vgp} {
    set hung($name) [expr {$vdd_outside + [size $name y0] + $well}]
}
set at(reference_p) [list [expr {-[size reference_p x1]}] $hung(reference_p) v]
set at(diode_cbp) [list [beside diode_cbp $column] $hung(diode_cbp) v]
set at(decouple_vgp) [list [beside decouple_vgp [after diode_cbp $column]] $hung(decouple_vgp) v]
set y [expr {$vdd_outside - [ring_height diode_cbp] - $stack + [size decouple_cbp y0] + $well}]
set at(decouple_cbp) [list [beside decouple_cbp $column] $y v]
set y [expr {$vdd_outside - [ring_height decouple_vgp] - $well - $gap - [size start y1]}]
set at(start) [list [lindex $at(decouple_vgp) 0] $y ""]

foreach name [dict keys $cells] {
    lassign $at($name) x y transform
    set $name [helpers::place [dict get $cells $name] $x $y $transform x$name]
}

# outline
set x_ibias [expr {[lindex [helpers::placed_port $reference_n IN] 1] - $track + 0.4}]
set x_in [expr {[lindex [helpers::placed_port $reference_p IN] 1] - $track + 0.4}]
lassign [outer decouple_vgp] - - x_end
set x_vgp_far [expr {$x_end + 0.5 + $track - 0.4}]
set x_port [expr {$x_vgp_far + $track}]
set x0 [expr {$x_ibias - $wire / 2 - $margin}]
set x1 [expr {$x_port + $wire / 2 + $margin}]

# The rails' metal 2 keeps clear of the transistor cells' own rail lines.
set clear 0.2
set vdd_bottom [expr {$vdd_outside + $clear}]
set vdd_top [expr {$vdd_bottom + $rail}]
set vss_top [expr {$vss_outside - $clear}]
set y0 [expr {$vss_top - $rail}]
set y1 [expr {$vdd_top + 0.5}]
set left [expr {$x0 - $band}]
set right [expr {$x1 + $band}]

# outer ring
guard_ring::ring VSS p $x0 $y0 $x1 $y1 $rules::ring_pitch_least

# VDD rail
helpers::rect metal1 [expr {$x0 + 0.5}] [expr {$vdd_outside - $band}] [expr {$x1 - 0.5}] $vdd_top
foreach layer {metal2 metal3} {
    helpers::rect $layer $left $vdd_bottom $right $vdd_top
}
helpers::rect via1 [expr {$x0 + 1}] [expr {$vdd_bottom + 0.85}] [expr {$x1 - 1}] [expr {$vdd_bottom + 1.35}]
helpers::rect via2 [expr {$x0 + 1}] [expr {$vdd_bottom + 0.15}] [expr {$x1 - 1}] [expr {$vdd_bottom + 0.65}]
helpers::pin VDD metal3 $left $vdd_bottom $right $vdd_top

# VSS rail
helpers::rect metal1 $x0 [expr {$y0 - $band}] $x1 [expr {$vss_outside + $band}]
foreach layer {metal2 metal3} {
    helpers::rect $layer $left [expr {$y0 - $band}] $right $vss_top
}
helpers::rect via1 [expr {$x0 + 1}] [expr {$y0 + 0.15}] [expr {$x1 - 1}] [expr {$y0 + 0.65}]
helpers::rect via2 [expr {$x0 + 1}] [expr {$y0 + 0.85}] [expr {$x1 - 1}] [expr {$y0 + 1.35}]
helpers::pin VSS metal3 $left [expr {$y0 - $band}] $right $vss_top

# stacked rings
# A cell that stands on another's ring takes its rail from it through a
# sheet of metal 1 over the gap, and a PMOS pair shares one n-well.
foreach {upper lower} {decouple_cbn diode_cbn decouple_vgn diode_cbn decouple_cbp diode_cbp} {
    lassign [outer $upper] ux0 uy0 ux1 uy1
    lassign [outer $lower] lx0 ly0 lx1 ly1
    set sx0 [expr {max($ux0, $lx0)}]
    set sx1 [expr {min($ux1, $lx1)}]
    if {$uy0 > $ly1} {
        helpers::rect metal1 $sx0 [expr {$ly1 - $band}] $sx1 [expr {$uy0 + $band}]
    } else {
        helpers::rect metal1 $sx0 [expr {$uy1 - $band}] $sx1 [expr {$ly0 + $band}]
        helpers::rect nwell [expr {$sx0 - $well}] [expr {$uy1 - $well}] [expr {$sx1 + $well}] [expr {$ly0 + $well}]
    }
}

# start-up device's ring to the VGN capacitor's, across the channel
lassign [outer start] sx0 sy0
lassign [outer decouple_vgn] dx0 - dx1 dy1
set x [expr {max($sx0, $dx0) + 0.5}]
helpers::rect metal1 $x [expr {$dy1 - $band}] [expr {$x + 2}] [expr {$sy0 + $band}]

# VGP
land VGP $x_vgp [tap $reference_n OUT1 $x_vgp -0.03]
land VGP $x_in [tap $reference_p IN $x_in]
lassign [far_end $decouple_vgp G] - - - x_end
set y [helpers::middle [helpers::placed_port $decouple_vgp G]]
helpers::horizontal metal2 $x_end [expr {$x_vgp_far + 0.2}] $y [expr {2 * $half}]
helpers::via2 $x_vgp_far $y
land VGP $x_vgp_far $y

# CBN
set y_bottom [tap $diode_cbn D $x_cbn]
tap $decouple_cbn G $x_cbn
set y_top [tap $reference_p OUT $x_cbn]
lassign [helpers::placed_port $reference_n CB] - - cy0 x_end cy1
helpers::rect metal3 $x_end $cy0 [expr {$x_cbn + $wire / 2}] $cy1
helpers::vertical metal3 $x_cbn $y_bottom $y_top $wire
helpers::via3 $x_cbn [dict get $tracks CBN]
lappend reach(CBN) $x_cbn

# CBP
set y_bottom [tap $reference_n OUT2 $x_cbp]
tap $decouple_cbp G $x_cbp
set y_top [tap $diode_cbp D $x_cbp]
lassign [helpers::placed_port $reference_p CB] - - cy0 x_end cy1
helpers::rect metal3 $x_end $cy0 [expr {$x_cbp + $wire / 2}] $cy1
helpers::vertical metal3 $x_cbp $y_bottom $y_top $wire
helpers::via3 $x_cbp [dict get $tracks CBP]
lappend reach(CBP) $x_cbp

# IBIAS
land IBIAS $x_ibias [tap $reference_n IN $x_ibias]
lassign [far_end $decouple_vgn G] - - - x_end
set x [expr {$x_end + $track - 0.4}]
set y [helpers::middle [helpers::placed_port $decouple_vgn G]]
helpers::horizontal metal2 $x_end [expr {$x + 0.2}] $y [expr {2 * $half}]
helpers::via2 $x $y
land IBIAS $x $y

# start-up device
# Its gate and source fall to their tracks from its right end, and its
# drain rises from its left end to the VGP capacitor's ring, which is VDD.
lassign [far_end $start G] - - - x_end
foreach {name net step} {G IBIAS 0.6 S CBN 1.8} {
    set x [expr {$x_end + $step}]
    set y [helpers::middle [helpers::placed_port $start $name]]
    helpers::horizontal metal2 $x_end [expr {$x + 0.2}] $y [expr {2 * $half}]
    helpers::via2 $x $y
    land $net $x $y
}
lassign [helpers::placed_port $start D] - x_end
set x [expr {$x_end - 0.6}]
set y [helpers::middle [helpers::placed_port $start D]]
helpers::horizontal metal2 [expr {$x - 0.2}] $x_end $y [expr {2 * $half}]
helpers::via2 $x $y
lassign [outer decouple_vgp] - y_ring
set y_ring [expr {$y_ring + $band / 2.0}]
helpers::vertical metal3 $x $y $y_ring $wire
helpers::via2 $x $y_ring
helpers::via1 [expr {$x + 0.5}] $y_ring
helpers::horizontal metal2 $x [expr {$x + 0.5}] $y_ring [expr {2 * $half}]

# ports
foreach net {CBN CBP VGP IBIAS} {
    set y [dict get $tracks $net]
    set xs [lsort -real $reach($net)]
    helpers::horizontal metal4 [expr {[lindex $xs 0] - $wire / 2}] [expr {$x_port + $wire / 2}] $y $wire
    helpers::via3 $x_port $y
    helpers::horizontal metal3 $x_port $right $y $wire
    helpers::pin $net metal3 [expr {$right - 0.5}] [expr {$y - $wire / 2}] $right [expr {$y + $wire / 2}]
}

# write
guard_ring::write bias_network
helpers::write_views bias_network
quit -noprompt
