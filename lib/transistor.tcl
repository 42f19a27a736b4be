namespace eval transistor {}

proc transistor::defaults {} {
    return {
        type {nfet_01v8 "kit device, one of nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt"}
        w {2 "finger width in um"}
        l {1 "gate length in um"}
        units {1 "two-finger units of the device"}
        dummies {2 "dummy fingers at each end of the row"}
        connect {device "device with ports D G S, diode with the gate on the drain, or capacitor with drain and source on the rail"}
    }
}

proc transistor::check {parameters} {
    set merged [helpers::merge transistor [transistor::defaults] $parameters]
    set type [dict get $merged type]

    # Under 0.3 um the kit puts every other gate pad under the diffusion,
    # where the source line and the columns to the rail run.
    set least [dict create nfet_01v8 0.3 nfet_01v8_lvt 0.3 pfet_01v8 0.3 pfet_01v8_lvt 0.35]
    if {![dict exists $least $type]} {
        error "transistor: parameter \"type\" is \"$type\", not one of [dict keys $least]"
    }

    # sizes
    helpers::require_number transistor w [dict get $merged w] 0.42 20
    helpers::require_number transistor l [dict get $merged l] [dict get $least $type] 8
    helpers::require_integer transistor units [dict get $merged units] 1 32
    helpers::require_integer transistor dummies [dict get $merged dummies] 0 2
    foreach key {w l} {
        helpers::require_on_grid transistor $key [dict get $merged $key]
    }
    set connect [dict get $merged connect]
    if {$connect ni {device diode capacitor}} {
        error "transistor: parameter \"connect\" is \"$connect\", not device, diode or capacitor"
    }
    return $merged
}

proc transistor::name {parameters} {
    set name [format "mos_%s_w%s_l%s_u%d" \
        [differential_pair::short [dict get $parameters type]] \
        [helpers::name_number [dict get $parameters w]] \
        [helpers::name_number [dict get $parameters l]] \
        [dict get $parameters units]]
    if {[dict get $parameters connect] ne "device"} {
        append name _[dict get $parameters connect]
    }
    append name _d[dict get $parameters dummies]
}

proc transistor::row {parameters} {
    set row [lrepeat [dict get $parameters units] U]
    if {[dict get $parameters dummies]} {
        set row [list D {*}$row D]
    }
    return $row
}

# Port names of each connection, the rail last.
proc transistor::ports {parameters} {
    set rail [guard_ring::net [expr {[string match n* [dict get $parameters type]] ? "p" : "n"}]]
    switch [dict get $parameters connect] {
        device {list D G S $rail}
        diode {list D $rail}
        capacitor {list G $rail}
    }
}

proc transistor::draw {parameters} {
    set type [dict get $parameters type]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set connect [dict get $parameters connect]
    set kinds [dict create U [units::device $type $w $l 2 top]]
    if {[dict get $parameters dummies]} {
        dict set kinds D [units::device $type $w $l [dict get $parameters dummies] top]
    }

    # place
    set row [transistor::row $parameters]
    set placed [units::place_row $kinds $row]

    # ring, low enough for the source line under the diffusion, which keeps
    # clear of the drain line on narrow fingers
    set clearance 0.5
    set half [expr {$rules::via1_size / 2.0 + $rules::via1_reach}]
    lassign [units::span $placed outline] x0 y0 x1 y1
    lassign [units::span $placed diffusion] - diffusion_bottom - -
    lassign [units::span $placed columns] - cy0 - cy1
    set y_source [helpers::snap [expr {min($diffusion_bottom - $half, \
        ($cy0 + $cy1) / 2.0 - 2 * $half - $rules::m2_spacing)}]]
    set inner [list [expr {$x0 - $clearance}] \
        [helpers::snap [expr {min($y0 - $clearance, $y_source - $half - $rules::m1_spacing)}]] \
        [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]]
    set tap [expr {[string match n* $type] ? "p" : "n"}]
    set rail [guard_ring::net $tap]
    set sides [guard_ring::ring $rail $tap {*}$inner $rules::ring_pitch_least]

    # wiring
    set band $rules::ring_band
    set reach [expr {$band + 0.5}]
    set ends [list [expr {[lindex $inner 0] - $reach}] [expr {[lindex $inner 2] + $reach}]]
    set lines [transistor::wire $placed $row $connect $ends $inner $y_source]
    dict set lines $rail [transistor::rail $sides $ends]

    # ports
    lassign $ends left
    set outside [expr {[lindex $inner 0] - $band}]
    foreach name [transistor::ports $parameters] {
        set y [dict get $lines $name]
        helpers::pin $name metal2 $left [expr {$y - $rules::via1_size / 2.0}] \
            $outside [expr {$y + $rules::via1_size / 2.0}]
    }

    # report
    set outer [expr {$band + ($tap eq "n" ? $rules::nwell_tap_enclosure : 0)}]
    format "%s as a %s, %d fingers of %g um by %g um, row %s, %.2f um by %.2f um\n" \
        $type $connect [expr {2 * [dict get $parameters units]}] $w $l [join $row ""] \
        [expr {[lindex $inner 2] - [lindex $inner 0] + 2 * $outer}] \
        [expr {[lindex $inner 3] - [lindex $inner 1] + 2 * $outer}]
}

# Each net has its metal 2 line, the drain's through the middle of the
# contact columns, the source's under the diffusion and the gate's on the
# gate rail. Columns on the rail run down to the ring in metal 1, and a
# diode's drain column rises to the gate rail in metal 1. A dummy's columns
# run down to the ring and its gate pads up to it. Returns each line's name
# and height.
proc transistor::wire {placed row connect ends inner y_source} {
    lassign $inner - ring_y0 - ring_y1
    lassign $ends left right
    set half [expr {$rules::via1_size / 2.0 + $rules::via1_reach}]
    set column_half [expr {$rules::licon_size / 2.0 + $rules::mcon_reach}]
    lassign [units::span $placed columns] - cy0 - cy1
    set y_drain [helpers::snap [expr {($cy0 + $cy1) / 2.0}]]
    set pads {}
    set drains {}

    foreach unit $placed letter $row {
        if {$letter eq "D"} {
            foreach x [units::columns $unit] {
                helpers::rect metal1 [expr {$x - $column_half}] $ring_y0 [expr {$x + $column_half}] $cy1
            }
            lassign [dict get $unit gate] gx0 gy0 gx1 gy1
            helpers::rect metal1 $gx0 $gy0 $gx1 $ring_y1
            continue
        }
        lassign [units::columns $unit] source_left drain source_right

        # sources
        foreach x [list $source_left $source_right] {
            if {$connect eq "device"} {
                helpers::rect metal1 [expr {$x - $column_half}] $y_source [expr {$x + $column_half}] $cy1
                helpers::via1 $x $y_source
            } else {
                helpers::rect metal1 [expr {$x - $column_half}] $ring_y0 [expr {$x + $column_half}] $cy1
            }
        }

        # drain
        if {$connect eq "capacitor"} {
            helpers::rect metal1 [expr {$drain - $column_half}] $ring_y0 [expr {$drain + $column_half}] $cy1
        } else {
            helpers::via1 $drain $y_drain
            lappend drains $drain
        }
        lappend pads [dict get $unit gate]
    }

    # gate rail
    lassign [units::rail $pads] - - y_gate
    set y_gate [helpers::snap $y_gate]
    if {$connect eq "diode"} {
        foreach x $drains {
            helpers::rect metal1 [expr {$x - $column_half}] $y_drain [expr {$x + $column_half}] $y_gate
        }
    } else {
        foreach pad $pads {
            lassign $pad px0 - px1 -
            set x [helpers::snap [expr {($px0 + $px1) / 2.0}]]
            helpers::square metal2 $x $y_gate [expr {2 * $half}]
            helpers::square via1 $x $y_gate $rules::via1_size
        }
    }

    # lines
    set heights [dict create S $y_source D $y_drain G $y_gate]
    set lines {}
    foreach name [dict get {device {S D G} diode D capacitor G} $connect] {
        set y [dict get $heights $name]
        helpers::rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        lappend lines $name $y
    }
    return $lines
}

# The rail's metal 2 line lies on the ring's bottom side, joined to it by a
# via at least every micron, and runs out on both sides like the other
# lines. Returns its height.
proc transistor::rail {sides ends} {
    lassign [dict get $sides bottom] x0 y0 x1 y1
    lassign $ends left right
    set half [expr {$rules::via1_size / 2.0 + $rules::via1_reach}]
    set y [helpers::snap [expr {($y0 + $y1) / 2.0}]]
    helpers::rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    set spacing 1.0
    set first [expr {$x0 + $rules::ring_band / 2.0}]
    set last [expr {$x1 - $rules::ring_band / 2.0}]
    set count [expr {int(ceil(($last - $first) / $spacing - 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        helpers::via1 [helpers::snap [expr {$first + $k * ($last - $first) / $count}]] $y
    }
    return $y
}
