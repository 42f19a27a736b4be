namespace eval cascode_mirror {}

proc cascode_mirror::defaults {} {
    return {
        type {nfet_01v8 "kit device of the mirror, nfet_01v8 or pfet_01v8"}
        w {2 "finger width of the mirror devices in um"}
        l {1 "gate length of the mirror devices in um"}
        ctype {nfet_01v8 "kit device of the cascodes, of the mirror's polarity, standard or low threshold"}
        cw {2 "finger width of the cascodes in um"}
        cl {0.5 "gate length of the cascodes in um"}
        input {{1 1} "two-finger units of the input branch, mirror and cascode, or 0 0 for a bank of outputs whose gate line IN comes from a mirror elsewhere"}
        outputs {{{1 1}} "two-finger units of each output branch, mirror and cascode, so the ratio of each to the input"}
        taps {0 "1 brings out the node between each output's mirror device and its cascode, for a folded branch"}
        dummies {2 "dummy fingers at each end of each row"}
    }
}

proc cascode_mirror::check {parameters} {
    set merged [helpers::merge cascode_mirror [cascode_mirror::defaults] $parameters]
    set type [dict get $merged type]
    set ctype [dict get $merged ctype]
    if {$type ni {nfet_01v8 pfet_01v8}} {
        error "cascode_mirror: parameter \"type\" is \"$type\", not nfet_01v8 or pfet_01v8"
    }
    if {$ctype ni [list $type ${type}_lvt]} {
        error "cascode_mirror: parameter \"ctype\" is \"$ctype\", not $type or ${type}_lvt"
    }

    # The gate vias at the row ends keep clear of the middle links only on
    # gate pads of 0.35 um gates or longer.
    foreach key {w cw} {
        helpers::require_number cascode_mirror $key [dict get $merged $key] 1 20
    }
    foreach key {l cl} {
        helpers::require_number cascode_mirror $key [dict get $merged $key] 0.35 4
    }
    foreach key {w l cw cl} {
        helpers::require_on_grid cascode_mirror $key [dict get $merged $key]
    }
    helpers::require_integer cascode_mirror taps [dict get $merged taps] 0 1
    helpers::require_integer cascode_mirror dummies [dict get $merged dummies] 0 2

    # branches
    set outputs [dict get $merged outputs]
    if {[catch {llength $outputs} count] || $count < 1 || $count > 4} {
        error "cascode_mirror: parameter \"outputs\" = \"$outputs\" is not a list of one to four branches"
    }
    foreach key {input outputs} branches [list [list [dict get $merged input]] $outputs] {
        foreach branch $branches {
            if {[catch {llength $branch} count] || $count != 2} {
                error "cascode_mirror: branch \"$branch\" of parameter \"$key\" is not a pair of mirror and cascode units"
            }
            if {$key eq "input" && $branch eq "0 0"} {
                continue
            }
            foreach units $branch {
                helpers::require_integer cascode_mirror $key $units 1 32
            }
        }
    }
    return $merged
}

proc cascode_mirror::name {parameters} {
    set short {nfet_01v8 n nfet_01v8_lvt nlvt pfet_01v8 p pfet_01v8_lvt plvt}
    set branches [lmap branch [list [dict get $parameters input] {*}[dict get $parameters outputs]] {
        join $branch c
    }]
    set name [format "mirror_%s_w%s_l%s_%s_w%s_l%s_i%s_o%s" \
        [dict get $short [dict get $parameters type]] \
        [helpers::name_number [dict get $parameters w]] \
        [helpers::name_number [dict get $parameters l]] \
        [dict get $short [dict get $parameters ctype]] \
        [helpers::name_number [dict get $parameters cw]] \
        [helpers::name_number [dict get $parameters cl]] \
        [lindex $branches 0] [join [lrange $branches 1 end] _]]
    if {[dict get $parameters taps]} {
        append name _taps
    }
    append name _d[dict get $parameters dummies]
}

# Branch names with their mirror and cascode units, the input first.
proc cascode_mirror::branches {parameters} {
    set outputs [dict get $parameters outputs]
    set branches [dict create]
    if {[dict get $parameters input] ne "0 0"} {
        dict set branches IN [dict get $parameters input]
    }
    if {[llength $outputs] == 1} {
        dict set branches OUT [lindex $outputs 0]
    } else {
        set k 1
        foreach units $outputs {
            dict set branches OUT$k $units
            incr k
        }
    }
    return $branches
}

proc cascode_mirror::tap {branch} {
    string map {OUT MID} $branch
}

proc cascode_mirror::draw {parameters} {
    variable shape [cascode_mirror::frame]
    set type [dict get $parameters type]
    set branches [cascode_mirror::branches $parameters]
    set kinds [cascode_mirror::kinds $parameters]
    set rows [cascode_mirror::rows $branches [dict get $parameters dummies]]
    set placed [cascode_mirror::place $kinds $rows [dict size $branches]]

    # straps above the cascodes, the input's lowest
    set step [dict get $shape strap_step]
    set clearance [dict get $shape clearance]
    lassign [units::span [dict get $placed cascode] diffusion] - - - diffusion_top
    set straps [dict create]
    set y [expr {$diffusion_top + $clearance + $step / 2.0}]
    foreach branch [dict keys $branches] {
        dict set straps $branch $y
        set y [expr {$y + $step}]
    }

    # ring
    lassign [units::span [concat [dict get $placed mirror] [dict get $placed cascode]] outline] x0 y0 x1 y1
    set side [dict get $shape side]
    set inner [list [expr {$x0 - $side}] [expr {$y0 - $clearance}] [expr {$x1 + $side}] \
        [expr {$y - $step / 2.0 + $clearance}]]
    set tap [expr {[string match n* $type] ? "p" : "n"}]
    set rail [guard_ring::net $tap]
    set sides [guard_ring::ring $rail $tap {*}$inner $rules::ring_pitch_least]

    # wiring
    set band $rules::ring_band
    set ends [list [expr {[lindex $inner 0] - $band - 0.5}] [expr {[lindex $inner 2] + $band + 0.5}]]
    set lines [cascode_mirror::wire $placed $rows $straps [dict get $placed middles] \
        [dict get $parameters taps] $inner $ends]

    # ports
    lassign $ends left right
    foreach {name layer y} $lines {
        set half [expr {($layer eq "metal2" ? $rules::via1_size : $rules::m3_width) / 2.0}]
        if {$name eq "IN"} {
            helpers::pin $name $layer $left [expr {$y - $half}] [expr {[lindex $inner 0] - $band}] [expr {$y + $half}]
        } else {
            helpers::pin $name $layer [expr {[lindex $inner 2] + $band}] [expr {$y - $half}] $right [expr {$y + $half}]
        }
    }
    helpers::pin $rail metal1 {*}[dict get $sides bottom]

    # report
    set outer [expr {$band + ($tap eq "n" ? $rules::nwell_tap_enclosure : 0)}]
    set text [format "%s mirror with %s cascodes, %.2f um by %.2f um\n" $type [dict get $parameters ctype] \
        [expr {[lindex $inner 2] - [lindex $inner 0] + 2 * $outer}] \
        [expr {[lindex $inner 3] - [lindex $inner 1] + 2 * $outer}]]
    foreach row {mirror cascode} {
        set slots [dict get $rows $row]
        append text [format "%s row: %s\n" $row [join [lmap slot $slots {expr {$slot eq "" ? "dummy" : $slot}}] " "]]
        foreach {branch offset} [units::offsets $slots] {
            append text [format "  centroid of %s: %.3f pitches from the middle\n" $branch $offset]
        }
    }
    return $text
}

proc cascode_mirror::frame {} {
    set via2_pad [expr {$rules::via2_size + 2 * $rules::via2_reach}]
    set line [expr {$rules::via1_size + 2 * $rules::via1_reach}]

    # A middle link of the lower row runs this far right of its column and
    # one of the upper row this far left, so that two links at one column
    # pass apart, and so do their vias where both land on one line.
    set apart [expr {max($via2_pad / 2.0 + $line / 2.0, $via2_pad) + $rules::m2_spacing}]
    set offset [expr {ceil($apart / 2.0 / $rules::grid - 1e-9) * $rules::grid}]
    set middle_width [expr {$rules::via2_size + 2 * $rules::via2_m3_reach}]
    dict create clearance 0.3 side 0.8 half [expr {$line / 2.0}] offset $offset \
        strap_step [expr {$line + $rules::m2_spacing}] \
        middle_width $middle_width middle_step [expr {$middle_width + $rules::m3_spacing}]
}

proc cascode_mirror::kinds {parameters} {
    set dummies [dict get $parameters dummies]
    set kinds [dict create \
        mirror [units::device [dict get $parameters type] [dict get $parameters w] [dict get $parameters l] 2 top] \
        cascode [units::device [dict get $parameters ctype] [dict get $parameters cw] [dict get $parameters cl] 2 bottom]]
    if {$dummies} {
        dict set kinds mirror_dummy \
            [units::device [dict get $parameters type] [dict get $parameters w] [dict get $parameters l] $dummies top]
        dict set kinds cascode_dummy \
            [units::device [dict get $parameters ctype] [dict get $parameters cw] [dict get $parameters cl] $dummies bottom]
    }
    return $kinds
}

# Each row is interleaved on its own, since a folded branch has fewer
# cascode units than mirror units. Empty slots are dummies.
proc cascode_mirror::rows {branches dummies} {
    set rows [dict create]
    foreach {row index} {mirror 0 cascode 1} {
        set counts [dict create]
        dict for {branch units} $branches {
            dict set counts $branch [lindex $units $index]
        }
        set slots [units::interleave $counts]
        if {$dummies} {
            set slots [list "" {*}$slots ""]
        }
        dict set rows $row $slots
    }
    return $rows
}

proc cascode_mirror::centre {box} {
    expr {([lindex $box 1] + [lindex $box 3]) / 2.0}
}

# The rows lie far enough apart for the middle lines of every branch to
# pass between the input's gate rail below and the cascodes' gate rail
# above, each line a metal 3 step from the next.
proc cascode_mirror::place {kinds rows count} {
    variable shape
    set clearance [dict get $shape clearance]
    set step [dict get $shape middle_step]
    set pitch [units::pitch [dict values $kinds]]

    # rows
    set mirror_rail [cascode_mirror::centre [dict get [units::measure [dict get $kinds mirror]] gate]]
    set cascode_rail [cascode_mirror::centre [dict get [units::measure [dict get $kinds cascode]] gate]]
    set y_cascode [expr {$mirror_rail + ($count + 1) * $step - $cascode_rail}]
    foreach lower {mirror mirror_dummy} upper {cascode cascode_dummy} {
        if {[dict exists $kinds $lower]} {
            set top [lindex [dict get [units::measure [dict get $kinds $lower]] outline] 3]
            set bottom [lindex [dict get [units::measure [dict get $kinds $upper]] outline] 1]
            set y_cascode [expr {max($y_cascode, $top + $clearance - $bottom)}]
        }
    }
    set y_cascode [helpers::snap $y_cascode]

    # units
    set placements {}
    foreach {row y} [list mirror 0 cascode $y_cascode] {
        set slots [dict get $rows $row]
        set x [expr {-($pitch * ([llength $slots] - 1)) / 2.0}]
        foreach slot $slots {
            lappend placements [list [dict get $kinds [expr {$slot eq "" ? "${row}_dummy" : $row}]] $x $y]
            set x [expr {$x + $pitch}]
        }
    }
    set placed [units::place $placements]
    set split [llength [dict get $rows mirror]]
    set middles {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend middles [expr {$mirror_rail + $k * $step}]
    }
    dict create mirror [lrange $placed 0 [expr {$split - 1}]] \
        cascode [lrange $placed $split end] middles $middles
}

# Each mirror unit's outer columns run down to the ring, which is the rail.
# The middle columns of both rows rise or fall in metal 2 to their branch's
# metal 3 middle line, and the cascodes' outer columns rise to their
# branch's metal 2 strap. Dummies are metal 1 from the ring to their gate
# pad. Returns each port line's name, layer and height.
proc cascode_mirror::wire {placed rows straps middles taps inner ends} {
    variable shape
    lassign $inner ring_x0 ring_y0 ring_x1 ring_y1
    lassign $ends left right
    set half [dict get $shape half]
    set offset [dict get $shape offset]
    set middle_half [expr {[dict get $shape middle_width] / 2.0}]
    set via2_half [expr {$rules::via2_size / 2.0 + $rules::via2_reach}]
    set column_half [expr {$rules::licon_size / 2.0 + $rules::mcon_reach}]
    set heights [dict create]
    foreach branch [dict keys $straps] y $middles {
        dict set heights $branch $y
    }
    set links [dict create]
    set drains [dict create]
    set pads [dict create IN {} CB {}]

    # mirror row
    foreach slot [dict get $rows mirror] unit [dict get $placed mirror] {
        if {$slot eq ""} {
            lassign [dict get $unit metal] x0 - x1 -
            helpers::rect metal1 $x0 $ring_y0 $x1 [lindex [dict get $unit gate] 3]
            continue
        }
        lassign [units::columns $unit] source_left middle source_right
        lassign [dict get $unit columns] - cy0 - cy1
        foreach x [list $source_left $source_right] {
            helpers::rect metal1 [expr {$x - $column_half}] $ring_y0 [expr {$x + $column_half}] $cy1
        }
        set y [expr {$cy1 - $half}]
        set x_link [expr {$middle + $offset}]
        set y_middle [dict get $heights $slot]
        helpers::via1 $middle $y
        helpers::rect metal2 [expr {$middle - $half}] [expr {$y - $half}] [expr {$x_link + $half}] [expr {$y + $half}]
        helpers::rect metal2 [expr {$x_link - $half}] [expr {$y - $half}] [expr {$x_link + $half}] $y_middle
        helpers::via2 $x_link $y_middle
        dict lappend links $slot $x_link
        dict lappend pads IN [dict get $unit gate]
    }

    # cascode row
    foreach slot [dict get $rows cascode] unit [dict get $placed cascode] {
        if {$slot eq ""} {
            lassign [dict get $unit metal] x0 - x1 -
            helpers::rect metal1 $x0 [lindex [dict get $unit gate] 1] $x1 $ring_y1
            continue
        }
        lassign [units::columns $unit] drain_left middle drain_right
        lassign [dict get $unit columns] - cy0 - cy1
        set y [expr {$cy0 + $half}]
        set x_link [expr {$middle - $offset}]
        set y_middle [dict get $heights $slot]
        helpers::via1 $middle $y
        helpers::rect metal2 [expr {$x_link - $half}] [expr {$y - $half}] [expr {$middle + $half}] [expr {$y + $half}]
        helpers::rect metal2 [expr {$x_link - $half}] $y_middle [expr {$x_link + $half}] [expr {$y + $half}]
        helpers::via2 $x_link $y_middle
        dict lappend links $slot $x_link

        # drains to the strap
        set y_strap [dict get $straps $slot]
        foreach x [list $drain_left $drain_right] {
            helpers::rect metal1 [expr {$x - $column_half}] $cy0 [expr {$x + $column_half}] [expr {$y_strap + $half}]
            helpers::via1 $x $y_strap
            dict lappend drains $slot $x
        }
        dict lappend pads CB [dict get $unit gate]
    }

    # middle lines
    set lines {}
    dict for {branch y} $heights {
        set xs [lsort -real [dict get $links $branch]]
        set x1 [expr {[lindex $xs end] + $middle_half}]
        if {$taps && $branch ne "IN"} {
            set x1 $right
            lappend lines [cascode_mirror::tap $branch] metal3 $y
        }
        helpers::rect metal3 [expr {[lindex $xs 0] - $middle_half}] [expr {$y - $middle_half}] \
            $x1 [expr {$y + $middle_half}]
    }

    # gate rails
    set rails [dict create]
    dict for {name list} $pads {
        dict set rails $name [units::rail $list]
    }

    # input to its rail, down the left side in metal 3, or out as the gate
    # line of a bank without an input branch
    lassign [dict get $rails IN] x0 - y_rail
    set x_via [expr {$x0 + $via2_half}]
    helpers::square via1 $x_via $y_rail $rules::via1_size
    helpers::via2 $x_via $y_rail
    if {[dict exists $straps IN]} {
        set x_down [expr {$ring_x0 + $rules::m3_spacing + $middle_half}]
        set y_in [dict get $straps IN]
        helpers::rect metal3 [expr {$x_down - $middle_half}] [expr {$y_rail - $middle_half}] \
            [expr {$x_via + $middle_half}] [expr {$y_rail + $middle_half}]
        helpers::rect metal3 [expr {$x_down - $middle_half}] [expr {$y_rail - $middle_half}] \
            [expr {$x_down + $middle_half}] [expr {$y_in + $middle_half}]
        helpers::via2 $x_down $y_in
    } else {
        helpers::rect metal3 $left [expr {$y_rail - $middle_half}] \
            [expr {$x_via + $middle_half}] [expr {$y_rail + $middle_half}]
        lappend lines IN metal3 $y_rail
    }

    # cascode bias out on the right in metal 3
    lassign [dict get $rails CB] - x1 y_bias
    set x_via [expr {$x1 - $via2_half}]
    helpers::square via1 $x_via $y_bias $rules::via1_size
    helpers::via2 $x_via $y_bias
    helpers::rect metal3 [expr {$x_via - $middle_half}] [expr {$y_bias - $middle_half}] \
        $right [expr {$y_bias + $middle_half}]
    lappend lines CB metal3 $y_bias

    # straps
    dict for {branch y} $straps {
        set columns [lsort -real [dict get $drains $branch]]
        if {$branch eq "IN"} {
            helpers::rect metal2 $left [expr {$y - $half}] [lindex $columns end] [expr {$y + $half}]
        } else {
            helpers::rect metal2 [lindex $columns 0] [expr {$y - $half}] $right [expr {$y + $half}]
        }
        lappend lines $branch metal2 $y
    }
    return $lines
}
