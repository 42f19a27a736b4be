source [file join [file dirname [file normalize [info script]]] .. .. lib load.tcl]

namespace eval biquad {
    variable tracks [dict create]
    variable reach [dict create]
}

set array_cell capacitor_array_cau50_cbu117_k1u24t5_k2u52t6s2_k3u2t4_k0u2f3
set narrow tg_n10_p10_l0p15_f2
set wide tg_n20_p20_l0p15_f4

# Every net runs on one metal 3 track of a channel, and every terminal
# reaches its track by a metal 4 column of its own, or by a metal 2 stub in
# the clock channel, so no two nets cross on one layer.
set track_pitch 1.0
set track_width 0.4
set supply_width 1.2
set column_width 0.4
set stub_width 0.32
set cell_pitch 6.5

# track
proc biquad::track {net y width} {
    variable tracks
    dict set tracks $net [list $y $width]
}

proc biquad::track_y {net} {
    variable tracks
    lindex [dict get $tracks $net] 0
}

proc biquad::touch {net x} {
    variable reach
    dict lappend reach $net $x
}

# column from a via 3 on metal 3 at (x, y) to the net's track
proc biquad::column {net x y} {
    set y_track [biquad::track_y $net]
    helpers::vertical metal4 $x $y $y_track $::column_width
    helpers::via3 $x $y_track
    biquad::touch $net $x
}

proc biquad::from_metal3 {net x y} {
    helpers::via3 $x $y
    biquad::column $net $x $y
}

proc biquad::from_metal5 {net x y} {
    set half [expr {$rules::via4_size / 2.0}]
    helpers::rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    helpers::rect via4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    biquad::column $net $x $y
}

# via 2 under via 3, on a metal 3 patch of the least area
proc biquad::stack {x y} {
    helpers::via2 $x $y
    helpers::square metal3 $x $y 0.5
    helpers::via3 $x $y
}

# a metal 1 line tapped and led on metal 2 to its column
proc biquad::from_metal1 {net x y x_column} {
    helpers::via1 $x $y
    helpers::horizontal metal2 $x $x_column $y $::stub_width
    biquad::stack $x_column $y
    biquad::column $net $x_column $y
}

# a metal 3 pin at a cell's side, led level to its column
proc biquad::from_side {net port x_column} {
    lassign $port - x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    set height [expr {max($y1 - $y0, $rules::m3_width)}]
    helpers::horizontal metal3 [expr {($x0 + $x1) / 2.0}] $x_column $y $height
    biquad::from_metal3 $net $x_column $y
}

# a metal 1 pin led down on metal 2 to its clock track
proc biquad::down {net x y} {
    helpers::via1 $x $y
    set y_track [biquad::track_y $net]
    helpers::vertical metal2 $x $y $y_track $::stub_width
    helpers::via2 $x $y_track
    biquad::touch $net $x
}

proc biquad::draw_tracks {} {
    variable tracks
    variable reach
    dict for {net xs} $reach {
        lassign [dict get $tracks $net] y width
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        helpers::horizontal metal3 $x0 $x1 $y $width
    }
}

file mkdir build/gds build/mag

# Magic reads a cell left unexpanded at placing from the search path when
# it writes the layout.
addpath build/mag
cellname rename (UNNAMED) sc_biquad
load sc_biquad

# array
lassign [helpers::measure $array_cell] ax0 ay0 ax1 ay1
set array [helpers::place $array_cell 0 0 "" xarray]
set array_bottom $ay0

# channel tracks
# Each integrator's virtual ground and top plate lie together, with VCM
# between the two integrators, and VDD keeps the input's steps off the bias
# lines. The supplies are wide.
set channel_nets {
    VSS vga ta VCM vgb tb vgp cbp cbn IBIAS VDD VIN VOUT VLP
    bottom_k1 bottom_k2 bottom_k3 bottom_k0
    bottom_k1_0 bottom_k1_1 bottom_k1_2 bottom_k1_3 bottom_k1_4
    bottom_k2_0 bottom_k2_1 bottom_k2_2 bottom_k2_3 bottom_k2_4 bottom_k2_5
    bottom_k3_0 bottom_k3_1 bottom_k3_2 bottom_k3_3
}
set y [expr {$array_bottom - 2.0}]
foreach net $channel_nets {
    if {$net in {VDD VSS}} {
        set y [expr {$y - ($supply_width - $track_width) / 2.0}]
        biquad::track $net $y $supply_width
        set y [expr {$y - $track_pitch - ($supply_width - $track_width) / 2.0}]
    } else {
        biquad::track $net $y $track_width
        set y [expr {$y - $track_pitch}]
    }
}
set channel_bottom [expr {$y + $track_pitch - 0.5}]

# switch row
# Each switch hangs below the channel with its VDD side up. Its signal pins
# rise to the channel on metal 4, and its clock pins fall on metal 2 to the
# clock tracks below the row.
set row_y [expr {$channel_bottom - 1.0 - 11.0}]
set switches [list \
    xta_ground $narrow ta VCM P1E P1EB \
    xta_transfer $narrow ta vga P2E P2EB \
    xtb_ground $wide tb VCM P1E P1EB \
    xtb_transfer $wide tb vgb P2E P2EB \
    xk1_sample $narrow VOUT bottom_k1 P1 P1B \
    xk1_release $narrow bottom_k1 VCM P2 P2B \
    xk2_ground $wide bottom_k2 VCM P1 P1B \
    xk2_transfer $wide VLP bottom_k2 P2 P2B \
    xk3_ground $narrow bottom_k3 VCM P1 P1B \
    xk3_transfer $narrow VOUT bottom_k3 P2 P2B \
    xk0_sample $narrow VIN bottom_k0 P1 P1B \
    xk0_release $narrow bottom_k0 VCM P2 P2B]

# clock tracks
set clock_nets {P1 P1B P2 P2B P1E P1EB P2E P2EB}
set code_nets {K1T0 K1T1 K1T2 K1T3 K1T4 K2T0 K2T1 K2T2 K2T3 K2T4 K2T5 K3T0 K3T1 K3T2 K3T3}
lappend code_nets {*}[lmap net $code_nets {string cat $net B}]
set y [expr {$row_y - 3.8 - 1.2}]
foreach net [concat $clock_nets $code_nets] {
    biquad::track $net $y $track_width
    set y [expr {$y - $track_pitch}]
}

set x [expr {$ax0 + 20.0}]
set row_x0 [expr {$x - 4.0}]
foreach {use cell a b ck ckb} $switches {
    set placed [helpers::place $cell $x $row_y "" $use]
    lassign [helpers::placed_port $placed A] - x0 - x1 y1
    biquad::from_metal3 $a [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.25}]
    lassign [helpers::placed_port $placed B] - x0 - x1 y1
    biquad::from_metal3 $b [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.25}]
    lassign [helpers::placed_port $placed CK] - x0 y0 x1 y1
    set x_clock [expr {($x0 + $x1) / 2.0}]
    biquad::down $ck $x_clock [expr {$y0 + 0.4}]
    lassign [helpers::placed_port $placed CKB] - x0 y0 x1 y1
    set x_jog [expr {$x_clock + 0.85}]
    helpers::via1 $x_clock [expr {$y1 - 0.3}]
    helpers::horizontal metal2 $x_clock $x_jog [expr {$y1 - 0.3}] $stub_width
    set y_track [biquad::track_y $ckb]
    helpers::vertical metal2 $x_jog [expr {$y1 - 0.3}] $y_track $stub_width
    helpers::via2 $x_jog $y_track
    biquad::touch $ckb $x_jog
    set x [expr {$x + $cell_pitch}]
}

# trim bits
# The bits stand on the switches' VSS rail and reach up to their VDD rail on
# metal 1, since the three sizes differ in height. Each bit's code pin and
# its complement fall to tracks of their own in the clock channel.
set trim_pitch 7.0
set x [expr {$x - $cell_pitch + 8.0}]
set trim_cells {1 trim_n1_p1_h0p42_l0p15 2 trim_n2_p2_h0p42_l0p15 4 trim_n4_p4_h1p2_l0p15}
foreach {bank size bits} {k1 {1 1 1 1 2} 5 k2 {1 1 1 2 4 4} 6 k3 {1 1 1 1} 4} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set cell [dict get $trim_cells [lindex $size $bit]]
        set pin_y [lindex [helpers::placed_port [dict create cell $cell x 0 y 0 transform ""] VSS] 2]
        set placed [helpers::place $cell $x [expr {$row_y - 3.3 - $pin_y}] "" x${bank}_bit$bit]
        foreach {port net} [list SIG bottom_$bank BIT bottom_${bank}_$bit] {
            lassign [helpers::placed_port $placed $port] - x0 - x1 y1
            biquad::from_metal3 $net [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.25}]
        }
        lassign [helpers::placed_port $placed VCM] - x0 y0 x1 y1
        biquad::from_metal3 VCM [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
        # The code pins lie between metal 2 of the bit's own nets, so each
        # steps right on metal 2 and falls on metal 4.
        foreach {port suffix step} {EN {} 0.5 ENB B 1.3} {
            lassign [helpers::placed_port $placed $port] - x0 - x1 y1
            set x_pin [expr {($x0 + $x1) / 2.0}]
            set y_pin [expr {$y1 - 0.3}]
            helpers::via1 $x_pin $y_pin
            helpers::horizontal metal2 $x_pin [expr {$x_pin + $step}] $y_pin $stub_width
            biquad::stack [expr {$x_pin + $step}] $y_pin
            biquad::column [string toupper $bank]T$bit$suffix [expr {$x_pin + $step}] $y_pin
        }
        lassign [helpers::placed_port $placed VDD] - - - - y1
        helpers::vertical metal1 [expr {$x + 3.3}] [expr {$y1 - 0.1}] [expr {$row_y + 10.5}] 0.3
        set x [expr {$x + $trim_pitch}]
    }
}
set row_x1 [expr {$x - $trim_pitch + 5.0}]

# row rails
# The switch cells' own VDD and VSS pins lie at these heights, and the rails
# cover them.
set vdd_rail [list [expr {$row_y + 10.36}] [expr {$row_y + 10.95}]]
set vss_rail [list [expr {$row_y - 3.8}] [expr {$row_y - 3.17}]]
helpers::rect metal1 [expr {$row_x0 - 2.0}] [lindex $vdd_rail 0] $row_x1 [lindex $vdd_rail 1]
helpers::rect metal1 [expr {$row_x0 - 2.0}] [lindex $vss_rail 0] $row_x1 [lindex $vss_rail 1]
foreach {net rail x} [list VDD $vdd_rail [expr {$row_x0 - 1.6}] VSS $vss_rail [expr {$row_x0 - 0.6}]] {
    set y_rail [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    helpers::via1 $x $y_rail
    biquad::stack $x $y_rail
    biquad::column $net $x $y_rail
}

# top plates
# Each top net's metal 5 line falls by a via 4 to its column, clear of the
# array's own metal 4.
set y_tap [expr {$array_bottom + 25.0}]
foreach {port net} {CA_TOP vga CB_TOP vgb K1_TOP ta K2_TOP tb K3_TOP tb K0_TOP tb} {
    lassign [helpers::placed_port $array $port] - x0 - x1
    biquad::from_metal5 $net [expr {($x0 + $x1) / 2.0}] $y_tap
}

# dummies
lassign [helpers::placed_port $array DUMMY] - x0 y0 x1 y1
biquad::from_metal3 VSS [expr {$x1 - 0.19}] [expr {$y1 - 0.19}]

# bottom plates
# The metal 1 lines lie 0.6 um apart, so each is led on metal 2 to a column
# right of the array.
set bottoms {
    CA_BOT VLP CB_BOT VOUT K1_BOT bottom_k1
    K1_B0 bottom_k1_0 K1_B1 bottom_k1_1 K1_B2 bottom_k1_2 K1_B3 bottom_k1_3 K1_B4 bottom_k1_4
    K2_BOT bottom_k2 K2_B0 bottom_k2_0 K2_B1 bottom_k2_1 K2_B2 bottom_k2_2 K2_B3 bottom_k2_3
    K2_B4 bottom_k2_4 K2_B5 bottom_k2_5
    K3_BOT bottom_k3 K3_B0 bottom_k3_0 K3_B1 bottom_k3_1 K3_B2 bottom_k3_2 K3_B3 bottom_k3_3
    K0_BOT bottom_k0
}
set k 0
foreach {port net} $bottoms {
    lassign [helpers::placed_port $array $port] - x0 - x1
    set x_column [expr {max($ax1, $row_x1) + 2.0 + $k * 0.9}]
    biquad::from_metal1 $net [expr {($x0 + $x1) / 2.0}] [expr {-10.0 - $k * 0.8}] $x_column
    incr k
}

# amplifier column
# Both OTAs are mirrored so that their inputs face the array, and the bias
# network stands below them. Inputs and bias lines fall in a lane at the
# right of the column, outputs and supplies in a lane at its left.
set lane_right [expr {$ax0 - 2.0}]
set column_right [expr {$lane_right - 13.0}]
set column_left [expr {$column_right - 141.09}]
set lane_left [expr {$column_left - 1.0}]
set ota_x [expr {$column_right - 70.545}]
set bias_x [expr {$column_right - 59.91}]
set bias_y [expr {$array_bottom + 1.1 + 6.45}]
set ota_b_y [expr {$bias_y + 45.22 + 3.0 + 27.7}]
set ota_a_y [expr {$ota_b_y + 28.46 + 3.0 + 27.7}]
set ota_a [helpers::place ota $ota_x $ota_a_y h xota_a]
set ota_b [helpers::place ota $ota_x $ota_b_y h xota_b]
set bias [helpers::place bias_network $bias_x $bias_y "" xbias]

# right lane
set k 0
foreach {placed port net} [list \
        $ota_a INN vga $ota_a INP VCM $ota_a VGP vgp $ota_a VGN IBIAS \
        $ota_b INN vgb $ota_b INP VCM $ota_b VGP vgp $ota_b VGN IBIAS \
        $bias CBN cbn $bias CBP cbp $bias VGP vgp $bias IBIAS IBIAS] {
    biquad::from_side $net [helpers::placed_port $placed $port] [expr {$lane_right - 0.5 - $k * 1.0}]
    incr k
}

# left lane
# Each output falls between its amplifier's supplies, clear of the cascode
# bias lines that both amplifiers share.
set k 0
foreach {placed port net} [list \
        $ota_a VDD VDD $ota_a OUT VLP $ota_a VSS VSS $ota_a CBP cbp $ota_a CBN cbn \
        $ota_b VDD VDD $ota_b OUT VOUT $ota_b VSS VSS $ota_b CBP cbp $ota_b CBN cbn] {
    set x_column [expr {$lane_left - 0.5 - $k * 1.0}]
    set port [helpers::placed_port $placed $port]
    if {$net in {VDD VSS}} {
        # the rail's own end, as tall as the rail
        lassign $port layer - y0 - y1
        set port [list $layer $column_left $y0 [expr {$column_left + 0.5}] $y1]
    }
    biquad::from_side $net $port $x_column
    incr k
}
set lane_edge [expr {$lane_left - 0.5 - $k * 1.0}]

# bias supplies
lassign [helpers::placed_port $bias VDD] - bx0
foreach {net x_column} [list VDD [expr {$bx0 - 1.5}] VSS [expr {$bx0 - 2.5}]] {
    lassign [helpers::placed_port $bias $net] layer - y0 - y1
    biquad::from_side $net [list $layer $bx0 $y0 [expr {$bx0 + 0.5}] $y1] $x_column
}

# ports
# The block's inputs and outputs run on their tracks to the left edge.
set edge [expr {$lane_edge - 1.0}]
foreach net [concat {VDD VSS VCM IBIAS VIN VOUT VLP} $clock_nets $code_nets] {
    biquad::touch $net [expr {$edge + 0.3}]
}
biquad::draw_tracks
foreach net [concat {VDD VSS VCM IBIAS VIN VOUT VLP} $clock_nets $code_nets] {
    lassign [dict get $biquad::tracks $net] y width
    helpers::pin $net metal3 $edge [expr {$y - $width / 2.0}] [expr {$edge + 0.5}] [expr {$y + $width / 2.0}]
}

# inner nets
foreach net {vga vgb ta tb vgp cbp cbn bottom_k1 bottom_k2 bottom_k3 bottom_k0
        bottom_k1_0 bottom_k1_1 bottom_k1_2 bottom_k1_3 bottom_k1_4
        bottom_k2_0 bottom_k2_1 bottom_k2_2 bottom_k2_3 bottom_k2_4 bottom_k2_5
        bottom_k3_0 bottom_k3_1 bottom_k3_2 bottom_k3_3} {
    if {![dict exists $biquad::reach $net]} {
        continue
    }
    # beside the end's via, whose cut is not metal 3 to Magic's select
    set x [expr {[tcl::mathfunc::min {*}[dict get $biquad::reach $net]] - 0.24}]
    helpers::name_net $net metal3 $x [biquad::track_y $net]
}

# write
guard_ring::write sc_biquad
helpers::write_views sc_biquad
quit -noprompt
