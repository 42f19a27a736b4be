namespace eval differential_pair {}

proc differential_pair::defaults {} {
    return {
        type {pfet_01v8_lvt "kit device, one of nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt"}
        w {4 "finger width in um"}
        l {0.5 "gate length in um"}
        fingers {8 "fingers of each device"}
        pattern {ABBA "order of the two-finger units of devices A and B, repeated until each has its fingers"}
        dummies {2 "dummy fingers at each end of the row"}
    }
}

proc differential_pair::short {type} {
    dict get {nfet_01v8 n nfet_01v8_lvt nlvt pfet_01v8 p pfet_01v8_lvt plvt} $type
}

proc differential_pair::check {parameters} {
    set merged [helpers::merge differential_pair [differential_pair::defaults] $parameters]
    set type [dict get $merged type]
    set least [dict create nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8 0.15 pfet_01v8_lvt 0.35]
    if {![dict exists $least $type]} {
        error "differential_pair: parameter \"type\" is \"$type\", not one of [dict keys $least]"
    }

    # three straps cross every contact column
    helpers::require_number differential_pair w [dict get $merged w] 1.4 20
    helpers::require_number differential_pair l [dict get $merged l] [dict get $least $type] 4
    helpers::require_integer differential_pair fingers [dict get $merged fingers] 2 64
    helpers::require_integer differential_pair dummies [dict get $merged dummies] 0 2
    foreach key {w l} {
        helpers::require_on_grid differential_pair $key [dict get $merged $key]
    }

    # pattern
    set pattern [dict get $merged pattern]
    if {![regexp {^[AB]+$} $pattern]} {
        error "differential_pair: parameter \"pattern\" = \"$pattern\" holds letters other than A and B"
    }
    set a [regexp -all A $pattern]
    set b [regexp -all B $pattern]
    if {$a != $b} {
        error "differential_pair: parameter \"pattern\" = \"$pattern\" has $a units of A and $b of B"
    }
    if {[dict get $merged fingers] % (2 * $a)} {
        error "differential_pair: parameter \"fingers\" = [dict get $merged fingers] is not a whole number of repeats of \"$pattern\", which gives [expr {2 * $a}] fingers a device"
    }
    return $merged
}

proc differential_pair::name {parameters} {
    format "pair_%s_w%s_l%s_f%d_%s_d%d" \
        [differential_pair::short [dict get $parameters type]] \
        [helpers::name_number [dict get $parameters w]] \
        [helpers::name_number [dict get $parameters l]] \
        [dict get $parameters fingers] \
        [string tolower [dict get $parameters pattern]] \
        [dict get $parameters dummies]
}

proc differential_pair::row {parameters} {
    set pattern [dict get $parameters pattern]
    set repeats [expr {[dict get $parameters fingers] / (2 * [regexp -all A $pattern])}]
    set row [split [string repeat $pattern $repeats] ""]
    if {[dict get $parameters dummies]} {
        set row [list D {*}$row D]
    }
    return $row
}

proc differential_pair::draw {parameters} {
    set type [dict get $parameters type]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set kinds [dict create \
        A [units::device $type $w $l 2 top] \
        B [units::device $type $w $l 2 bottom]]
    if {[dict get $parameters dummies]} {
        dict set kinds D [units::device $type $w $l [dict get $parameters dummies] top]
    }

    # place
    set row [differential_pair::row $parameters]
    set placed [units::place_row $kinds $row]

    # ring
    set clearance 0.5
    lassign [units::span $placed outline] x0 y0 x1 y1
    set inner [list [expr {$x0 - $clearance}] [expr {$y0 - $clearance}] \
        [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]]
    set tap [expr {[string match n* $type] ? "p" : "n"}]
    set sides [guard_ring::ring B $tap {*}$inner $rules::ring_pitch_least]

    # wiring
    set band $rules::ring_band
    set reach [expr {$band + 0.5}]
    set ends [list [expr {[lindex $inner 0] - $reach}] [expr {[lindex $inner 2] + $reach}]]
    set lines [differential_pair::wire $placed $row $ends [lindex $inner 3]]

    # ports
    lassign $ends left
    set outside [expr {[lindex $inner 0] - $band}]
    foreach {name y} $lines {
        helpers::pin $name metal2 $left [expr {$y - $rules::via1_size / 2.0}] \
            $outside [expr {$y + $rules::via1_size / 2.0}]
    }
    helpers::pin B metal1 {*}[dict get $sides bottom]

    # report
    set outer [expr {$band + ($tap eq "n" ? $rules::nwell_tap_enclosure : 0)}]
    format "%s, %d fingers of %g um by %g um a device, row %s, %.2f um by %.2f um\n" \
        $type [dict get $parameters fingers] $w $l [join $row ""] \
        [expr {[lindex $inner 2] - [lindex $inner 0] + 2 * $outer}] \
        [expr {[lindex $inner 3] - [lindex $inner 1] + 2 * $outer}]
}

# Three metal 2 straps cross the contact columns, S in the middle, D1 below
# and D2 above. The gate pads of A face up and those of B down, each row of
# pads joined by a metal 1 rail with its own metal 2 line. Every line runs
# out through the ring on both sides. Returns each line's name and height.
proc differential_pair::wire {placed row ends ring_top} {
    set half [expr {$rules::via1_size / 2.0 + $rules::via1_reach}]
    lassign [units::span $placed columns] - cy0 - cy1
    set middle [expr {($cy0 + $cy1) / 2.0}]

    # The straps run the whole row, so they stand a quarter of the column
    # apart rather than at the least spacing. On the OTA's pair this took
    # 10 fF off the 60 fF between each drain and the common source.
    set step [expr {max(2 * $half + $rules::m2_spacing, [helpers::snap [expr {($cy1 - $cy0) / 4.0}]])}]
    set heights [dict create S $middle D1 [expr {$middle - $step}] D2 [expr {$middle + $step}]]
    set rails [dict create]

    foreach unit $placed letter $row {
        set columns [units::columns $unit]
        switch $letter {
            D {
                foreach x $columns {
                    helpers::via1 $x [dict get $heights S]
                }

                # gate to the ring
                lassign [dict get $unit gate] gx0 gy0 gx1 gy1
                helpers::rect metal1 $gx0 $gy0 $gx1 $ring_top
            }
            A - B {
                lassign $columns first drain last
                helpers::via1 $first [dict get $heights S]
                helpers::via1 $last [dict get $heights S]
                helpers::via1 $drain [dict get $heights [expr {$letter eq "A" ? "D1" : "D2"}]]
                dict lappend rails $letter [dict get $unit gate]
            }
        }
    }

    # gate rails
    foreach {letter name} {A G1 B G2} {
        set pads [dict get $rails $letter]
        lassign [units::rail $pads] - - y
        foreach pad $pads {
            lassign $pad px0 - px1 -
            set x [expr {($px0 + $px1) / 2.0}]
            helpers::square metal2 $x $y [expr {2 * $half}]
            helpers::square via1 $x $y $rules::via1_size
        }
        dict set heights $name $y
    }

    # lines
    lassign $ends left right
    set lines {}
    foreach name {G2 D1 S D2 G1} {
        set y [dict get $heights $name]
        helpers::rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        lappend lines $name $y
    }
    return $lines
}
