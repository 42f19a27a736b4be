namespace eval trim_bit {}

# One trim bit: the static transmission gate of transmission_gate.tcl, one
# finger a device, joining the bit's bottom plates BIT to the branch node
# SIG, and a hold nfet that keeps BIT at VCM while the bit is off. The code
# and its complement come in on two pins, so the bit holds three devices.
# The hold nfet stands in a column right of the gate's clock column, level
# with the gate nfet, with VDD on top and VSS at the bottom.

proc trim_bit::defaults {} {
    return {
        wn {1 "signal-side nfet width in um, one finger"}
        wp {1 "signal-side pfet width in um, one finger"}
        wh {0.42 "hold nfet width in um, one finger"}
        l {0.15 "gate length of every device in um"}
    }
}

proc trim_bit::check {parameters} {
    set merged [helpers::merge trim_bit [trim_bit::defaults] $parameters]
    # a single finger carries two straps, one for SIG and one for BIT,
    # which need 1 um
    helpers::require_number trim_bit wn [dict get $merged wn] 1 8
    helpers::require_number trim_bit wp [dict get $merged wp] 1 8
    helpers::require_number trim_bit wh [dict get $merged wh] 0.42 2
    helpers::require_number trim_bit l [dict get $merged l] 0.15 0.5
    foreach key {wn wp wh l} {
        helpers::require_on_grid trim_bit $key [dict get $merged $key]
    }
    return $merged
}

proc trim_bit::name {parameters} {
    format "trim_n%s_p%s_h%s_l%s" \
        [helpers::name_number [dict get $parameters wn]] \
        [helpers::name_number [dict get $parameters wp]] \
        [helpers::name_number [dict get $parameters wh]] \
        [helpers::name_number [dict get $parameters l]]
}

# The hold nfet of lib/trim_bit.spice. Its gate is contacted on top only.
proc trim_bit::hold {w l} {
    dict create type nfet parameters [dict create w $w l $l nf 1 botc 0 viagb 100 viagt 100]
}

proc trim_bit::draw {parameters} {
    set ::transmission_gate::shape [transmission_gate::frame]
    set l [dict get $parameters l]
    set wh [dict get $parameters wh]
    set gate [transmission_gate::check [dict create wn [dict get $parameters wn] \
        wp [dict get $parameters wp] l $l nf 1 inverter 0]]
    set devices [transmission_gate::devices $gate]
    dict set devices hold_n [trim_bit::hold $wh $l]
    set measured [transmission_gate::measure $devices]
    set plan [trim_bit::plan [transmission_gate::plan $measured 0]]
    set shapes [transmission_gate::place $devices $plan]

    # wiring: the gate as transmission_gate.tcl wires it, less the hold
    # nfet's gate, which is wired here
    set gates [transmission_gate::wire_gates [dict remove $shapes hold_n] $plan]
    set straps [transmission_gate::wire_straps $shapes $plan 1]
    set supplies [transmission_gate::wire_supplies $shapes $plan]
    set vcm [trim_bit::wire_hold $shapes $plan [dict get $straps B] [dict get $gates clock_p]]

    # ports
    foreach {name layer box} [list SIG metal3 [dict get $straps A] BIT metal3 [dict get $straps B] \
        VCM metal3 $vcm EN metal1 [dict get $gates clock_n] ENB metal1 [dict get $gates clock_p] \
        VDD metal1 [dict get $supplies VDD] VSS metal1 [dict get $supplies VSS]] {
        helpers::pin $name $layer {*}$box
    }

    # report
    set reach [dict get $::transmission_gate::shape reach]
    lassign [helpers::extent * -$reach -$reach $reach $reach] x0 y0 x1 y1
    format "signal nfet %g um, pfet %g um, hold nfet %g um, L %g um, EN and ENB pins, %.2f um by %.2f um\n" \
        [dict get $parameters wn] [dict get $parameters wp] $wh $l [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

# The hold nfet stands right of the clock column, its tap ring level with
# the gate nfet's at the bottom, so that one VSS rail serves both, and the
# supply rails reach over its column.
proc trim_bit::plan {plan} {
    set shape $::transmission_gate::shape
    set clearance [dict get $shape clearance]
    set gate_half [dict get $shape gate_half]
    set switch [dict get $plan shapes switch_n]
    set hold [dict get $plan shapes hold_n]
    lassign [dict get $hold ring] hx0 hy0 hx1 hy1
    set dx [expr {[dict get $plan x_gate] + $gate_half + $clearance - $hx0}]
    set dy [expr {[lindex [dict get $switch ring] 1] - $hy0}]
    dict set plan offsets hold_n [list $dx $dy]
    dict set plan x_input [expr {$dx + $hx1 + $clearance + $gate_half}]
    dict set plan rail_x1 [expr {$dx + $hx1}]
    return $plan
}

# The hold nfet's drain joins the BIT port on metal 2, its source leaves on
# metal 1 to a metal 3 VCM port at the cell's right side, and its gate
# takes ENB on metal 2 from the lower end of the pfet's clock column.
# Returns the VCM port.
proc trim_bit::wire_hold {shapes plan port_bit clock_p} {
    set contact [dict get $::transmission_gate::shape contact]
    set strap_half [dict get $::transmission_gate::shape strap_half]
    set port_half [dict get $::transmission_gate::shape port_half]
    set column_half [expr {$contact / 2.0 + $rules::mcon_reach}]
    set hold [dict get $shapes hold_n]
    lassign [dict get $hold columns] cx0 cy0 cx1 cy1
    set drain [expr {$cx0 + $contact / 2.0}]
    set source [expr {$cx1 - $contact / 2.0}]
    set middle [expr {($cy0 + $cy1) / 2.0}]

    # gate: the via's bottom edge meets the gate pad's, which keeps it off
    # the drain column below
    lassign [dict get $hold gate_top] gx0 gy0 gx1 gy1
    set pad [expr {$rules::via1_size + 2 * $rules::via1_reach}]
    set gate_y [expr {$gy0 - $rules::mcon_reach + $pad / 2.0}]
    set enb_x $drain
    set enb_y [expr {[lindex $clock_p 1] + $pad / 2.0}]
    helpers::via1 $enb_x $gate_y
    helpers::rect metal1 $enb_x [expr {$gy0 - $rules::mcon_reach}] \
        [expr {$gx1 + $rules::mcon_end}] [expr {$gy1 + $rules::mcon_reach}]
    helpers::rect metal2 [expr {$enb_x - $strap_half}] $gate_y [expr {$enb_x + $strap_half}] \
        [expr {$enb_y + $strap_half}]
    set x_clock [expr {([lindex $clock_p 0] + [lindex $clock_p 2]) / 2.0}]
    helpers::via1 $x_clock $enb_y
    helpers::rect metal2 $x_clock [expr {$enb_y - $strap_half}] $enb_x [expr {$enb_y + $strap_half}]

    # drain to the BIT port column, which ends in a via 2 to metal 2
    set x_b [expr {([lindex $port_bit 0] + [lindex $port_bit 2]) / 2.0}]
    set y_b [expr {[lindex $port_bit 1] + $port_half}]
    helpers::via1 $drain $middle
    helpers::rect metal2 [expr {$x_b - $port_half}] [expr {$middle - $strap_half}] \
        [expr {$drain + $strap_half}] [expr {$middle + $strap_half}]
    helpers::rect metal2 [expr {$x_b - $port_half}] [expr {min($middle, $y_b)}] \
        [expr {$x_b + $port_half}] [expr {max($middle, $y_b)}]

    # source to the VCM port
    set x_vcm [dict get $plan x_input]
    helpers::rect metal1 [expr {$source - $column_half}] [expr {$middle - $column_half}] \
        $x_vcm [expr {$middle + $column_half}]
    helpers::via1 $x_vcm $middle
    helpers::via2 $x_vcm $middle
    set half [expr {max($port_half, $rules::m3_area / (4.0 * $port_half))}]
    set port [list [expr {$x_vcm - $port_half}] [helpers::snap [expr {$middle - $half - 0.005}]] \
        [expr {$x_vcm + $port_half}] [helpers::snap [expr {$middle + $half + 0.005}]]]
    helpers::rect metal3 {*}$port
    return $port
}
