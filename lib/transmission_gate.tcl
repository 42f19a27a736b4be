namespace eval transmission_gate {}

proc transmission_gate::defaults {} {
    return {
        wn {10 "nfet width in um, summed over its fingers"}
        wp {10 "pfet width in um, summed over its fingers"}
        l {0.15 "gate length of both devices in um"}
        nf {4 "fingers of each device"}
        inverter {0 "1 draws an inverter, so that one static enable EN drives both gates"}
    }
}

proc transmission_gate::check {parameters} {
    set merged [helpers::merge transmission_gate [transmission_gate::defaults] $parameters]
    helpers::require_number transmission_gate wn [dict get $merged wn] 1 100
    helpers::require_number transmission_gate wp [dict get $merged wp] 1 100
    helpers::require_number transmission_gate l [dict get $merged l] 0.15 2
    helpers::require_integer transmission_gate nf [dict get $merged nf] 1 32
    helpers::require_integer transmission_gate inverter [dict get $merged inverter] 0 1
    set l [dict get $merged l]
    helpers::require_on_grid transmission_gate l $l

    # each finger carries two straps, one for A and one for B
    foreach key {wn wp} {
        set finger [expr {[dict get $merged $key] / double([dict get $merged nf])}]
        if {$finger < 1.0} {
            error "transmission_gate: parameter \"$key\" gives fingers of $finger um, under the 1 um that two straps need"
        }
        if {abs($finger - [helpers::snap $finger]) > 1e-9} {
            error "transmission_gate: parameter \"$key\" gives fingers of $finger um, off the $rules::grid um grid"
        }
    }
    return $merged
}

proc transmission_gate::name {parameters} {
    set name [format "tg_n%s_p%s_l%s_f%d" \
        [helpers::name_number [dict get $parameters wn]] \
        [helpers::name_number [dict get $parameters wp]] \
        [helpers::name_number [dict get $parameters l]] \
        [dict get $parameters nf]]
    if {[dict get $parameters inverter]} {
        append name _inv
    }
    return $name
}

proc transmission_gate::draw {parameters} {
    variable shape [transmission_gate::frame]
    set inverter [dict get $parameters inverter]
    set devices [transmission_gate::devices $parameters]
    set plan [transmission_gate::plan [transmission_gate::measure $devices] $inverter]
    set shapes [transmission_gate::place $devices $plan]

    # wiring
    set gates [transmission_gate::wire_gates $shapes $plan]
    set straps [transmission_gate::wire_straps $shapes $plan [dict get $parameters nf]]
    set supplies [transmission_gate::wire_supplies $shapes $plan]
    if {$inverter} {
        transmission_gate::wire_inverter $shapes $plan $gates $supplies
    }

    # ports
    set pins [list A metal3 [dict get $straps A] B metal3 [dict get $straps B]]
    if {$inverter} {
        lappend pins EN metal1 [dict get $gates clock_n]
    } else {
        lappend pins CK metal1 [dict get $gates clock_n] CKB metal1 [dict get $gates clock_p]
    }
    lappend pins VDD metal1 [dict get $supplies VDD] VSS metal1 [dict get $supplies VSS]
    foreach {name layer box} $pins {
        helpers::pin $name $layer {*}$box
    }

    # report
    set reach [dict get $shape reach]
    set finger_n [dict get $devices switch_n parameters w]
    set finger_p [dict get $devices switch_p parameters w]
    set nf [dict get $parameters nf]
    lassign [helpers::extent * -$reach -$reach $reach $reach] x0 y0 x1 y1
    set text [format "nfet %d x %g um, pfet %d x %g um, L %g um" $nf $finger_n $nf $finger_p [dict get $parameters l]]
    if {$inverter} {
        append text ", with an inverter for EN"
    }
    append text [format ", %.2f um by %.2f um\n" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    return $text
}

proc transmission_gate::frame {} {
    set strap_half [expr {$rules::via1_size / 2.0 + $rules::via1_reach}]

    # devices are measured within reach of the origin
    return [dict create contact [dict get $sky130::ruleset contact_size] \
        reach 300.0 far 2000.0 clearance 0.25 \
        strap_half $strap_half gate_half $strap_half \
        port_half [expr {$rules::via2_size / 2.0 + $rules::via2_reach}]]
}

# devices

proc transmission_gate::devices {parameters} {
    set l [dict get $parameters l]
    set nf [dict get $parameters nf]
    set finger_n [helpers::snap [expr {[dict get $parameters wn] / double($nf)}]]
    set finger_p [helpers::snap [expr {[dict get $parameters wp] / double($nf)}]]
    set devices [dict create \
        switch_n [dict create type nfet parameters [dict create w $finger_n l $l nf $nf viagb 100]] \
        switch_p [dict create type pfet parameters [dict create w $finger_p l $l nf $nf viagt 100]]]
    if {[dict get $parameters inverter]} {
        # The inverter holds a static level, so it is small. Its gate is
        # contacted only on the side that faces the other device, which
        # leaves the source free to run straight to the ring.
        dict set devices inverter_n [dict create type nfet parameters [dict create w 0.5 l $l nf 1 botc 0 viagb 100]]
        dict set devices inverter_p [dict create type pfet parameters [dict create w 1.0 l $l nf 1 topc 0 viagt 100]]
    }
    return $devices
}

proc transmission_gate::draw_device {device} {
    set type [dict get $device type]
    sky130::sky130_fd_pr__${type}_01v8_draw \
        [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] [dict get $device parameters]]
}

# The kit's generator always draws at the origin, so every device is
# measured there first, and then drawn again and moved into place.
proc transmission_gate::measure {devices} {
    variable shape
    set contact [dict get $shape contact]
    set reach [dict get $shape reach]
    set layers {nfet {ndiffc psubdiffcont pwell} pfet {pdiffc nsubdiffcont nwell}}
    set shapes [dict create]
    dict for {key device} $devices {
        set type [dict get $device type]
        lassign [dict get $layers $type] diffusion_contact tap_contact well
        transmission_gate::draw_device $device
        set outline [helpers::extent $well -$reach -$reach $reach $reach]
        lassign $outline x0 y0 x1 y1
        set ring [helpers::extent $tap_contact {*}$outline]
        set columns [helpers::extent $diffusion_contact {*}$outline]
        set found [dict create outline $outline ring $ring columns $columns]
        if {![catch {helpers::extent polycont $x0 [lindex $columns 3] $x1 $y1} gate]} {
            dict set found gate_top $gate
        }
        if {![catch {helpers::extent polycont $x0 $y0 $x1 [lindex $columns 1]} gate]} {
            dict set found gate_bottom $gate
        }
        lassign $ring rx0 ry0 rx1 ry1
        set side [expr {$contact + 2 * $rules::mcon_reach}]
        if {$type eq "nfet"} {
            dict set found strip [helpers::extent metal1 $rx0 $y0 $rx1 [expr {$ry0 + $side}]]
        } else {
            dict set found strip [helpers::extent metal1 $rx0 [expr {$ry1 - $side}] $rx1 $y1]
        }
        dict set shapes $key $found
        box values [helpers::snap $x0]um [helpers::snap $y0]um [helpers::snap $x1]um [helpers::snap $y1]um
        select area
        delete
    }
    return $shapes
}

# plan

proc transmission_gate::middle {box} {
    expr {([lindex $box 1] + [lindex $box 3]) / 2.0}
}

proc transmission_gate::plan {shapes inverter} {
    variable shape
    set clearance [dict get $shape clearance]
    set port_half [dict get $shape port_half]
    set gate_half [dict get $shape gate_half]
    set strap_half [dict get $shape strap_half]

    # columns
    set n [dict get $shapes switch_n]
    set p [dict get $shapes switch_p]
    set switch_x0 [expr {min([lindex [dict get $n ring] 0], [lindex [dict get $p ring] 0])}]
    set switch_x1 [expr {max([lindex [dict get $n ring] 2], [lindex [dict get $p ring] 2])}]
    set x_a [expr {$switch_x0 - $clearance - $port_half}]
    set x_b [expr {$switch_x1 + $clearance + $port_half}]
    set x_gate [expr {$x_b + $port_half + $rules::m2_spacing + $strap_half}]
    set plan [dict create shapes $shapes inverter $inverter switch_x0 $switch_x0 switch_x1 $switch_x1 \
        x_a $x_a x_b $x_b x_gate $x_gate]
    set offsets [dict create switch_n {0 0}]

    # rows
    set n_top [lindex [dict get $n outline] 3]
    set p_bottom [lindex [dict get $p outline] 1]
    if {$inverter} {
        set in [dict get $shapes inverter_n]
        set ip [dict get $shapes inverter_p]
        set inverter_x0 [expr {min([lindex [dict get $in ring] 0], [lindex [dict get $ip ring] 0])}]
        set inverter_x1 [expr {max([lindex [dict get $in ring] 2], [lindex [dict get $ip ring] 2])}]
        set x_inverter [expr {$x_gate + $gate_half + $clearance - $inverter_x0}]
        dict set plan x_input [expr {$x_inverter + $inverter_x1 + $clearance + $gate_half}]

        # The inverter nfet's gate row lines up with the switch nfet's top
        # row, so one straight rail carries EN to both. The inverter pfet's
        # row lines up with the switch pfet's bottom row.
        set y_in [expr {[transmission_gate::middle [dict get $n gate_top]] - [transmission_gate::middle [dict get $in gate_top]]}]
        set n_top [expr {max($n_top, [lindex [dict get $in outline] 3] + $y_in)}]
        set ip_lift [expr {[transmission_gate::middle [dict get $p gate_bottom]] - [transmission_gate::middle [dict get $ip gate_bottom]]}]
        set p_bottom [expr {min($p_bottom, [lindex [dict get $ip outline] 1] + $ip_lift)}]
    }

    # the n-well of the upper row starts where the lower row's p-well ends
    set y_p [expr {$n_top - $p_bottom}]
    dict set offsets switch_p [list 0 $y_p]
    if {$inverter} {
        dict set offsets inverter_n [list $x_inverter $y_in]
        dict set offsets inverter_p [list $x_inverter [expr {$y_p + $ip_lift}]]
    }
    dict set plan offsets $offsets
    return $plan
}

# place

# Placed devices wait far to the east, so that each next one is drawn on
# empty ground, and all come back together at the end. Returns the measured
# shapes where they now lie.
proc transmission_gate::place {devices plan} {
    variable shape
    set reach [dict get $shape reach]
    set far [dict get $shape far]
    set shapes [dict get $plan shapes]
    set offsets [dict get $plan offsets]
    dict for {key device} $devices {
        transmission_gate::draw_device $device
        lassign [dict get $shapes $key outline] x0 y0 x1 y1
        lassign [dict get $offsets $key] dx dy
        helpers::shift $x0 $y0 $x1 $y1 [expr {$far + $dx}] $dy
    }
    helpers::shift [expr {$far - $reach}] -$reach [expr {$far + $reach}] $reach -$far 0

    # The kit's guard ring sets the cell's fixed bounding box to its own,
    # which Magic would write out as the cell's boundary.
    property FIXED_BBOX {}

    foreach key [dict keys $shapes] {
        lassign [dict get $offsets $key] dx dy
        dict for {item box} [dict get $shapes $key] {
            lassign $box x0 y0 x1 y1
            dict set shapes $key $item \
                [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    return $shapes
}

# wire

# Each rail covers a row of the generator's gate pads, which are under the
# metal 1 minimum area on their own.
proc transmission_gate::wire_gates {shapes plan} {
    variable shape
    set gate_half [dict get $shape gate_half]
    set x_gate [dict get $plan x_gate]
    set inverter [dict get $plan inverter]
    set rails [dict create]
    foreach key [dict keys $shapes] {
        foreach side {gate_top gate_bottom} {
            if {$key eq "inverter_n" || ![dict exists $shapes $key $side]} {
                continue
            }
            lassign [dict get $shapes $key $side] x0 y0 x1 y1
            set end [expr {$x_gate + $gate_half}]
            if {$inverter && ($key eq "inverter_p" || ($key eq "switch_n" && $side eq "gate_top"))} {
                set end [expr {[dict get $plan x_input] + $gate_half}]
            }
            set rail [list [expr {$x0 - $rules::mcon_end}] [expr {$y0 - $rules::mcon_reach}] \
                $end [expr {$y1 + $rules::mcon_reach}]]
            helpers::rect metal1 {*}$rail
            dict set rails $key $side $rail
        }
    }

    # clock columns
    set clock_n [list [expr {$x_gate - $gate_half}] [lindex [dict get $rails switch_n gate_bottom] 1] \
        [expr {$x_gate + $gate_half}] [lindex [dict get $rails switch_n gate_top] 3]]
    set clock_p [list [expr {$x_gate - $gate_half}] [lindex [dict get $rails switch_p gate_bottom] 1] \
        [expr {$x_gate + $gate_half}] [lindex [dict get $rails switch_p gate_top] 3]]
    helpers::rect metal1 {*}$clock_n
    helpers::rect metal1 {*}$clock_p
    return [dict create rails $rails clock_n $clock_n clock_p $clock_p]
}

# Source and drain columns alternate between an A strap above the middle and
# a B strap below it, and each strap ends on a metal 3 port column.
proc transmission_gate::wire_straps {shapes plan nf} {
    variable shape
    set contact [dict get $shape contact]
    set strap_half [dict get $shape strap_half]
    set port_half [dict get $shape port_half]
    set x_a [dict get $plan x_a]
    set x_b [dict get $plan x_b]
    set straps [dict create]
    foreach key {switch_n switch_p} {
        lassign [dict get $shapes $key columns] cx0 cy0 cx1 cy1
        set pitch [expr {($cx1 - $cx0 - $contact) / $nf}]
        set quarter [helpers::snap [expr {max(($cy1 - $cy0) / 4.0, $strap_half + $rules::m2_spacing / 2.0)}]]
        set y_a [expr {($cy0 + $cy1) / 2.0 + $quarter}]
        set y_b [expr {($cy0 + $cy1) / 2.0 - $quarter}]
        set last_a $x_a
        set first_b $x_b
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$cx0 + $contact / 2.0 + $k * $pitch}]
            if {$k % 2 == 0} {
                helpers::via1 $x $y_a
                set last_a [expr {max($last_a, $x)}]
            } else {
                helpers::via1 $x $y_b
                set first_b [expr {min($first_b, $x)}]
            }
        }
        helpers::rect metal2 [expr {$x_a - $port_half}] [expr {$y_a - $strap_half}] \
            [expr {$last_a + $strap_half}] [expr {$y_a + $strap_half}]
        helpers::rect metal2 [expr {$first_b - $strap_half}] [expr {$y_b - $strap_half}] \
            [expr {$x_b + $port_half}] [expr {$y_b + $strap_half}]
        foreach {x y} [list $x_a $y_a $x_b $y_b] {
            helpers::square metal2 $x $y [expr {$rules::via2_size + 2 * $rules::via2_reach}]
            helpers::square via2 $x $y $rules::via2_size
        }
        dict set straps $key [list $y_a $y_b]
    }

    # port columns
    set port_a [list [expr {$x_a - $port_half}] [expr {[lindex [dict get $straps switch_n] 0] - $port_half}] \
        [expr {$x_a + $port_half}] [expr {[lindex [dict get $straps switch_p] 0] + $port_half}]]
    set port_b [list [expr {$x_b - $port_half}] [expr {[lindex [dict get $straps switch_n] 1] - $port_half}] \
        [expr {$x_b + $port_half}] [expr {[lindex [dict get $straps switch_p] 1] + $port_half}]]
    helpers::rect metal3 {*}$port_a
    helpers::rect metal3 {*}$port_b
    return [dict create A $port_a B $port_b]
}

# The lowest tap strip of the n devices and the highest of the p devices
# become the VSS and VDD rails, and every other strip is joined to them.
# The strips of the devices in joined are left to the caller, for a device
# that stands on another one and is joined to it instead.
proc transmission_gate::wire_supplies {shapes plan {joined {}}} {
    set low {}
    set high {}
    foreach key [dict keys $shapes] {
        if {$key in $joined} {
            continue
        }
        if {[string match *_n $key]} {
            lappend low [dict get $shapes $key strip]
        } else {
            lappend high [dict get $shapes $key strip]
        }
    }
    set ground [lindex [lsort -real -index 1 $low] 0]
    set supply [lindex [lsort -real -index 3 $high] end]
    set rail_x1 [dict get $plan switch_x1]
    if {[dict exists $plan rail_x1]} {
        set rail_x1 [dict get $plan rail_x1]
    } elseif {[dict get $plan inverter]} {
        set rail_x1 [expr {max([lindex [dict get $shapes inverter_n ring] 2], [lindex [dict get $shapes inverter_p ring] 2])}]
    }
    set port_vss [list [dict get $plan switch_x0] [lindex $ground 1] $rail_x1 [lindex $ground 3]]
    set port_vdd [list [dict get $plan switch_x0] [lindex $supply 1] $rail_x1 [lindex $supply 3]]
    helpers::rect metal1 {*}$port_vss
    helpers::rect metal1 {*}$port_vdd
    foreach strip $low {
        helpers::rect metal1 [lindex $strip 0] [lindex $ground 1] [lindex $strip 2] [lindex $strip 3]
    }
    foreach strip $high {
        helpers::rect metal1 [lindex $strip 0] [lindex $strip 1] [lindex $strip 2] [lindex $supply 3]
    }
    return [dict create VSS $port_vss VDD $port_vdd]
}

proc transmission_gate::wire_inverter {shapes plan gates supplies} {
    variable shape
    set contact [dict get $shape contact]
    set strap_half [dict get $shape strap_half]
    set gate_half [dict get $shape gate_half]
    set x_gate [dict get $plan x_gate]
    set x_input [dict get $plan x_input]
    set rails [dict get $gates rails]
    set supply_y1 [lindex [dict get $supplies VDD] 3]

    # sources to the rails, the nfet's through its own tap strip, which
    # wire_supplies joins to VSS
    set in [dict get $shapes inverter_n]
    set ip [dict get $shapes inverter_p]
    set column_half [expr {$contact / 2.0 + $rules::mcon_reach}]
    lassign [dict get $in columns] cx0 cy0 cx1 cy1
    set in_drain [expr {$cx0 + $contact / 2.0}]
    set in_source [expr {$cx1 - $contact / 2.0}]
    set in_middle [expr {($cy0 + $cy1) / 2.0}]
    helpers::rect metal1 [expr {$in_source - $column_half}] [lindex [dict get $in strip] 1] \
        [expr {$in_source + $column_half}] $in_middle
    lassign [dict get $ip columns] cx0 cy0 cx1 cy1
    set ip_drain [expr {$cx0 + $contact / 2.0}]
    set ip_source [expr {$cx1 - $contact / 2.0}]
    set ip_middle [expr {($cy0 + $cy1) / 2.0}]
    helpers::rect metal1 [expr {$ip_source - $column_half}] $ip_middle \
        [expr {$ip_source + $column_half}] $supply_y1

    # output to the pfet gates
    helpers::via1 $in_drain $in_middle
    helpers::via1 $ip_drain $ip_middle
    helpers::via1 $x_gate $ip_middle
    helpers::rect metal2 [expr {$in_drain - $strap_half}] $in_middle \
        [expr {$in_drain + $strap_half}] $ip_middle
    helpers::rect metal2 $x_gate [expr {$ip_middle - $strap_half}] \
        $ip_drain [expr {$ip_middle + $strap_half}]

    # input from the enable
    helpers::rect metal1 [expr {$x_input - $gate_half}] [lindex [dict get $rails switch_n gate_top] 1] \
        [expr {$x_input + $gate_half}] [lindex [dict get $rails inverter_p gate_bottom] 3]

    # one n-well under both pfets
    lassign [dict get $shapes switch_p outline] wx0 wy0 wx1 wy1
    lassign [dict get $ip outline] vx0 vy0 vx1 vy1
    helpers::rect nwell [expr {min($wx0, $vx0)}] [expr {min($wy0, $vy0)}] \
        [expr {max($wx1, $vx1)}] [expr {max($wy1, $vy1)}]

    # where the output ENB meets metal 2 above the nfet's drain
    return [list $in_drain $in_middle]
}
