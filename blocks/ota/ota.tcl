source [file join [file dirname [file normalize [info script]]] .. .. lib load.tcl]

set pair_cell pair_plvt_w7_l0p6_f56_abba_d2
set tail_cell mirror_p_w7_l0p5_p_w7_l0p5_i0c0_o18c18_d2
set sink_cell mirror_n_w7_l1_nlvt_w7_l1_i0c0_o6c2_6c2_taps_d2
set load_cell mirror_p_w7_l0p35_p_w7_l0p5_i1c3_o1c3_d2

# Rows stand this far apart, past the n-well spacing of 1.27 um (nwell.2a).
set gap 1.5
# A wire that leaves a cell's end runs up or down this far beyond it.
set track 1.2
set margin 1.0
set rail 1.5
set wire 0.4
set band $rules::ring_band
set half [expr {$rules::via1_size / 2.0 + $rules::via1_reach}]

file mkdir build/gds build/mag
cellname rename (UNNAMED) ota
load ota

# rows
# The PMOS mirrors hang upside down from the VDD rail, the sink stands on
# the VSS rail, and the pair lies between them with its ends free.
foreach name {pair tail load sink} {
    set size($name) [helpers::measure [set ${name}_cell]]
}
lassign $size(pair) px0 py0 px1 py1
lassign $size(tail) - - tx1 ty1
lassign $size(load) lx0 - lx1 ly1
lassign $size(sink) - - - sy1
set y_top [expr {$py1 + $gap + max($ty1, $ly1)}]
set y_bottom [expr {$py0 - $gap - $sy1}]
set x_top_left [expr {$tx1 + $track}]
set x_load [expr {$x_top_left + $track - $lx0}]
set x_out [expr {$x_load + $lx1 + $track}]

set pair [helpers::place $pair_cell 0 0 "" xpair]
set tail [helpers::place $tail_cell 0 $y_top v xtail]
set load [helpers::place $load_cell $x_load $y_top v xload]
set sink [helpers::place $sink_cell 0 $y_bottom "" xsink]

# outline
lassign [helpers::placed_port $tail VDD] - - vdd_inside - vdd_outside
lassign [helpers::placed_port $sink VSS] - - vss_outside - vss_inside
set x0 [expr {$px0 - $margin}]
set x1 [expr {$px1 + $margin}]
set y0 [expr {$vss_outside - $rail}]
set y1 [expr {$vdd_outside + $rail + 0.5}]
set left [expr {$x0 - $band}]
set right [expr {$x1 + $band}]

# outer ring
guard_ring::ring VSS p $x0 $y0 $x1 $y1 $rules::ring_pitch_least

# VDD rail
# The rail's metal 1 joins the top sides of the PMOS mirrors' rings.
helpers::rect metal1 [expr {$x0 + 0.5}] $vdd_inside [expr {$x1 - 0.5}] [expr {$vdd_outside + $rail}]
foreach layer {metal2 metal3} {
    helpers::rect $layer $left $vdd_outside $right [expr {$vdd_outside + $rail}]
}
helpers::rect via1 [expr {$x0 + 1}] [expr {$vdd_outside + 0.85}] [expr {$x1 - 1}] [expr {$vdd_outside + 1.35}]
helpers::rect via2 [expr {$x0 + 1}] [expr {$vdd_outside + 0.15}] [expr {$x1 - 1}] [expr {$vdd_outside + 0.65}]
helpers::pin VDD metal3 $left $vdd_outside $right [expr {$vdd_outside + $rail}]

# VSS rail
# Its metal 1 joins the sink's ring to the bottom side of the outer ring.
helpers::rect metal1 $x0 [expr {$y0 - $band}] $x1 $vss_inside
foreach layer {metal2 metal3} {
    helpers::rect $layer $left [expr {$y0 - $band}] $right $vss_outside
}
helpers::rect via1 [expr {$x0 + 1}] [expr {$y0 + 0.15}] [expr {$x1 - 1}] [expr {$y0 + 0.65}]
helpers::rect via2 [expr {$x0 + 1}] [expr {$y0 + 0.85}] [expr {$x1 - 1}] [expr {$y0 + 1.35}]
helpers::pin VSS metal3 $left [expr {$y0 - $band}] $right $vss_outside

# tail
# The pair's ring is its well tap on the tail node. Metal 2 buses over the
# ring's bottom side and its top side, which mirrors the bottom about the
# pair's middle, lie alike beside the two gate lines. The top bus takes the
# tail mirror's drops, and the source line joins the ring where it crosses
# the ring's two sides.
lassign [helpers::placed_port $pair B] - bx0 by0 bx1 by1
set y_bus [expr {-($by0 + $by1) / 2.0}]
foreach side {-1 1} {
    helpers::rect metal2 $bx0 [expr {$side * $by0}] $bx1 [expr {$side * $by1}]
    for {set x [expr {ceil($bx0)}]} {$x <= $bx1 - 0.5} {set x [expr {$x + 2}]} {
        helpers::via1 $x [expr {$side * $y_bus}]
    }
}
set y_source [helpers::middle [helpers::placed_port $pair S]]
foreach x [list [expr {$bx0 + $band / 2.0}] [expr {$bx1 - $band / 2.0}]] {
    helpers::via1 $x $y_source
}
lassign [helpers::placed_port $tail OUT] - - - - y_strap
foreach x {-18 -12 -6 0 6 12 18} {
    helpers::vertical metal2 $x $y_bus $y_strap $wire
}
helpers::name_net tail metal2 1 [expr {-$y_bus}]

# folding nodes
# Each drain line of the pair is tapped beside the middle and falls in
# metal 4 onto its folding line in the sink. The two taps and falls mirror
# each other. A via 2 on a line 0.14 um from the next sits 0.03 um off the
# line's middle, away from its neighbour, so that its wider pad keeps the
# metal 2 space.
set tap 0.4
set fall 0.8
foreach {drain folding side net} {D1 MID1 -1 fold_left D2 MID2 1 fold_right} {
    set y [expr {[helpers::middle [helpers::placed_port $pair $drain]] + $side * 0.03}]
    set x_tap [expr {$side * $tap}]
    set x_fall [expr {$side * $fall}]
    helpers::via2 $x_tap $y
    helpers::via3 $x_fall $y
    helpers::horizontal metal3 $x_tap $x_fall $y 0.38
    set y_folding [helpers::middle [helpers::placed_port $sink $folding]]
    helpers::vertical metal4 $x_fall $y $y_folding $wire
    helpers::name_net $net metal4 $x_fall [expr {($y + $y_folding) / 2.0}]
    # the folding lines lie a metal 3 space apart, so the via 3 takes no wider metal 3
    helpers::square via3 $x_fall $y_folding $rules::via3_size
    helpers::square metal4 $x_fall $y_folding [expr {$rules::via3_size + 2 * $rules::via3_m4_reach}]
}

# cascode node of the load's input
set port [helpers::placed_port $sink OUT1]
lassign $port - - - x_end
helpers::horizontal metal2 $x_end [expr {$x_top_left + 0.2}] [helpers::middle $port] [expr {2 * $half}]
set y_from [expr {[helpers::middle $port] - 0.03}]
helpers::via2 $x_top_left $y_from
lassign [helpers::placed_port $load IN] - x_end
set y_to [helpers::middle [helpers::placed_port $load IN]]
helpers::horizontal metal2 [expr {$x_top_left - 0.2}] $x_end $y_to [expr {2 * $half}]
helpers::via2 $x_top_left $y_to
helpers::vertical metal3 $x_top_left $y_from $y_to $wire
helpers::name_net top_left metal3 $x_top_left [expr {($y_from + $y_to) / 2.0}]

# output
lassign [helpers::placed_port $sink OUT2] - - - x_end
set y_out [helpers::middle [helpers::placed_port $sink OUT2]]
helpers::horizontal metal2 $x_end [expr {$x_out + 0.2}] $y_out [expr {2 * $half}]
helpers::via2 $x_out $y_out
lassign [helpers::placed_port $load OUT] - - - x_end
set y_to [helpers::middle [helpers::placed_port $load OUT]]
helpers::horizontal metal2 $x_end [expr {$x_out + 0.2}] $y_to [expr {2 * $half}]
helpers::via2 $x_out $y_to
helpers::vertical metal3 $x_out $y_out $y_to $wire
helpers::horizontal metal3 $x_out $right $y_out $wire
helpers::pin OUT metal3 [expr {$right - 0.5}] [expr {$y_out - $wire / 2}] $right [expr {$y_out + $wire / 2}]

# p cascode bias
# The tail's cascode line bridges the load in metal 4 to the load's own,
# which runs on to the right side.
lassign [helpers::placed_port $tail CB] - - y_from0 x_end y_from1
set y_from [expr {($y_from0 + $y_from1) / 2.0}]
set x_from [expr {$x_end + 0.6}]
helpers::rect metal3 $x_end $y_from0 $x_from $y_from1
helpers::via3 $x_from $y_from
lassign [helpers::placed_port $load CB] - - y_to0 x_end y_to1
set y_to [expr {($y_to0 + $y_to1) / 2.0}]
set x_to [expr {$x_out + 1.0}]
helpers::rect metal3 $x_end $y_to0 $right $y_to1
helpers::via3 $x_to $y_to
helpers::horizontal metal4 [expr {$x_from - $wire / 2}] [expr {$x_to + $wire / 2}] $y_from $wire
helpers::vertical metal4 $x_to $y_from $y_to $wire
helpers::pin CBP metal3 [expr {$right - 0.5}] $y_to0 $right $y_to1

# n cascode bias
lassign [helpers::placed_port $sink CB] - - y_from0 x_end y_from1
helpers::rect metal3 $x_end $y_from0 $right $y_from1
helpers::pin CBN metal3 [expr {$right - 0.5}] $y_from0 $right $y_from1

# mirror gate lines
foreach {cell port} [list $tail VGP $sink VGN] {
    lassign [helpers::placed_port $cell IN] - x_end y_from0 - y_from1
    helpers::rect metal3 $left $y_from0 $x_end $y_from1
    helpers::pin $port metal3 $left $y_from0 [expr {$left + 0.5}] $y_from1
}

# inputs
# Both gate lines leave the pair's left end, one above and one below the
# drain lines, and run level to the left side.
foreach {gate port} {G1 INP G2 INN} {
    lassign [helpers::placed_port $pair $gate] - x_end
    set y [helpers::middle [helpers::placed_port $pair $gate]]
    set x [expr {$x_end - 0.4}]
    helpers::horizontal metal2 [expr {$x - 0.2}] $x_end $y [expr {2 * $half}]
    helpers::via2 $x $y
    helpers::horizontal metal3 $left $x $y $wire
    helpers::pin $port metal3 $left [expr {$y - $wire / 2}] [expr {$left + 0.5}] [expr {$y + $wire / 2}]
}

# write
guard_ring::write ota
helpers::write_views ota
quit -noprompt
