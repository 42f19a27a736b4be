namespace eval units {
    variable measured [dict create]
}

# A unit is one kit transistor of one or two fingers, with its gate pad on
# the top or the bottom. Two fingers share the middle column.
proc units::device {type w l nf gate} {
    dict create type $type parameters [dict create w $w l $l nf $nf guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
}

proc units::draw_device {device} {
    set type [dict get $device type]
    sky130::sky130_fd_pr__${type}_draw \
        [dict merge [sky130::sky130_fd_pr__${type}_defaults] [dict get $device parameters]]
}

proc units::diffusion {type} {
    expr {[string match n* $type] ? "ndiff" : "pdiff"}
}

# The kit's generator draws at the origin. Each kind of unit is drawn there
# once and measured, relative to the middle of its diffusion.
proc units::measure {device} {
    variable measured
    if {[dict exists $measured $device]} {
        return [dict get $measured $device]
    }
    set reach 100
    set diffusion [units::diffusion [dict get $device type]]
    units::draw_device $device
    lassign [helpers::extent $diffusion -$reach -$reach $reach $reach] dx0 dy0 dx1 dy1
    set x [expr {($dx0 + $dx1) / 2.0}]
    set y [expr {($dy0 + $dy1) / 2.0}]
    set shapes [dict create origin [list $x $y]]
    foreach {item layers} [list diffusion $diffusion columns ${diffusion}c \
            outline $diffusion,poly,locali,metal1 metal $diffusion,locali,metal1] {
        dict set shapes $item [units::relative [helpers::extent $layers -$reach -$reach $reach $reach] $x $y]
    }
    lassign [dict get $shapes diffusion] - ry0 - ry1
    if {[dict get $device parameters topc]} {
        dict set shapes gate [units::relative \
            [helpers::extent metal1 -$reach [expr {$ry1 + $y}] $reach $reach] $x $y]
    }
    if {[dict get $device parameters botc]} {
        dict set shapes gate [units::relative \
            [helpers::extent metal1 -$reach -$reach $reach [expr {$ry0 + $y}]] $x $y]
    }
    box values -${reach}um -${reach}um ${reach}um ${reach}um
    select area
    delete
    select clear
    dict set measured $device $shapes
    return $shapes
}

proc units::relative {box x y} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 - $x}] [expr {$y0 - $y}] [expr {$x1 - $x}] [expr {$y1 - $y}]
}

proc units::moved {box x y} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]
}

# Centre-to-centre distance of neighbouring units in a row, from the
# spacing rules of every layer that the kit draws.
proc units::pitch {devices} {
    set pitch 0
    foreach device $devices {
        set shapes [units::measure $device]
        foreach {item spacing} [list diffusion $rules::diffusion_spacing metal $rules::m1_spacing \
                outline $rules::poly_spacing] {
            lassign [dict get $shapes $item] x0 - x1 -
            set pitch [expr {max($pitch, $x1 - $x0 + $spacing)}]
        }
    }
    helpers::snap [expr {ceil($pitch / (2 * $rules::grid)) * 2 * $rules::grid}]
}

# One row of units centred on the origin at the common pitch, each letter
# of the row naming its kind of unit.
proc units::place_row {kinds row} {
    set pitch [units::pitch [dict values $kinds]]
    set placements {}
    set x [expr {-($pitch * ([llength $row] - 1)) / 2.0}]
    foreach letter $row {
        lappend placements [list [dict get $kinds $letter] $x 0]
        set x [expr {$x + $pitch}]
    }
    units::place $placements
}

# Draws each unit with the middle of its diffusion at its point. Units wait
# far to the east while the next one is drawn at the origin, and all come
# back together at the end. Returns each unit's shapes where it now lies.
proc units::place {placements} {
    set far 3000.0
    set reach 100
    set placed {}
    foreach placement $placements {
        lassign $placement device x y
        set shapes [units::measure $device]
        units::draw_device $device
        lassign [dict get $shapes origin] ox oy
        helpers::shift -$reach -$reach $reach $reach \
            [expr {$far + $x - $ox}] [expr {$y - $oy}]
        set found [dict create device $device x $x y $y]
        dict for {item box} $shapes {
            if {$item ne "origin"} {
                dict set found $item [units::moved $box $x $y]
            }
        }
        lappend placed $found
    }
    lassign [units::span $placed outline] x0 y0 x1 y1
    helpers::shift [expr {$far + $x0 - $reach}] [expr {$y0 - $reach}] \
        [expr {$far + $x1 + $reach}] [expr {$y1 + $reach}] -$far 0

    # The kit's device sets the cell's fixed bounding box to its own, which
    # Magic would write out as the cell's boundary.
    property FIXED_BBOX {}
    return $placed
}

proc units::span {placed item} {
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    foreach unit $placed {
        lassign [dict get $unit $item] ux0 uy0 ux1 uy1
        set x0 [expr {min($x0, $ux0)}]
        set y0 [expr {min($y0, $uy0)}]
        set x1 [expr {max($x1, $ux1)}]
        set y1 [expr {max($y1, $uy1)}]
    }
    list $x0 $y0 $x1 $y1
}

# Centres of a unit's contact columns, left to right.
proc units::columns {unit} {
    lassign [dict get $unit columns] x0 y0 x1 y1
    set nf [dict get $unit device parameters nf]
    set pitch [expr {($x1 - $x0 - $rules::licon_size) / $nf}]
    set centres {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend centres [expr {$x0 + $rules::licon_size / 2.0 + $k * $pitch}]
    }
    return $centres
}

# Joins a row of gate pads with a metal 1 rail and returns its ends and
# height. The rail is only as tall as a via, since the pads sit close to the
# contact columns, and along the rail the metal reaches past each via anyway.
proc units::rail {pads} {
    set x0 1e9
    set x1 -1e9
    foreach pad $pads {
        lassign $pad px0 py0 px1 py1
        set x0 [expr {min($x0, $px0)}]
        set x1 [expr {max($x1, $px1)}]
    }
    set y [expr {($py0 + $py1) / 2.0}]
    set half [expr {$rules::via1_size / 2.0}]
    helpers::rect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    list $x0 $x1 $y
}

# Interleaves groups of units so that each group's centroid lies as near
# the middle of the row as whole units allow. Counts is a dict of group
# name to unit count.
proc units::interleave {counts} {
    set total 0
    dict for {name count} $counts {
        incr total $count
    }
    set slots [lrepeat $total ""]
    set left 0
    set right [expr {$total - 1}]

    # Pairs go from the ends inward, each to the group with most pairs left.
    # A tie goes to a group other than the last one placed, and then by name,
    # so the order in which the groups are listed does not matter here or
    # for the odd units below.
    set pairs [dict create]
    dict for {name count} $counts {
        dict set pairs $name [expr {$count / 2}]
    }
    set previous ""
    while {1} {
        set most [tcl::mathfunc::max 0 {*}[dict values $pairs]]
        if {$most == 0} {
            break
        }
        set candidates [lsort [dict keys [dict filter $pairs value $most]]]
        if {[llength $candidates] > 1} {
            set candidates [lsearch -all -inline -not -exact $candidates $previous]
        }
        set best [lindex $candidates 0]
        lset slots $left $best
        lset slots $right $best
        incr left
        incr right -1
        dict incr pairs $best -1
        set previous $best
    }

    # odd units in the middle, by name
    foreach name [lsort [dict keys $counts]] {
        if {[dict get $counts $name] % 2} {
            lset slots $left $name
            incr left
        }
    }
    return $slots
}

# Distance of each group's centroid from the middle of the row, in pitches.
# Empty slots are dummies.
proc units::offsets {row} {
    set middle [expr {([llength $row] - 1) / 2.0}]
    set sums [dict create]
    set counts [dict create]
    set k 0
    foreach name $row {
        if {$name ne ""} {
            if {![dict exists $sums $name]} {
                dict set sums $name 0.0
            }
            dict incr counts $name
            dict set sums $name [expr {[dict get $sums $name] + $k - $middle}]
        }
        incr k
    }
    set offsets {}
    dict for {name count} $counts {
        lappend offsets $name [expr {[dict get $sums $name] / double($count)}]
    }
    return $offsets
}
