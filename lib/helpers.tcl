namespace eval helpers {}

# parameters
proc helpers::merge {generator defaults given} {
    if {[catch {dict size $given}]} {
        error "$generator: garbled parameter list \"$given\""
    }
    set merged [dict create]
    dict for {key entry} $defaults {
        dict set merged $key [lindex $entry 0]
    }
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$generator: unknown parameter \"$key\""
        }
        dict set merged $key $value
    }
    return $merged
}

proc helpers::require_number {generator key value minimum maximum} {
    if {![string is double -strict $value]} {
        error "$generator: parameter \"$key\" is not a number: \"$value\""
    }
    if {$value < $minimum || $value > $maximum} {
        error "$generator: parameter \"$key\" = $value is outside $minimum to $maximum"
    }
}

proc helpers::require_on_grid {generator key value} {
    if {abs($value - [helpers::snap $value]) > 1e-9} {
        error "$generator: parameter \"$key\" = $value is off the $rules::grid um grid"
    }
}

proc helpers::require_integer {generator key value minimum maximum} {
    if {![string is integer -strict $value]} {
        error "$generator: parameter \"$key\" is not a whole number: \"$value\""
    }
    helpers::require_number $generator $key $value $minimum $maximum
}

proc helpers::describe {defaults} {
    set rows {}
    dict for {key entry} $defaults {
        lappend rows [list $key [lindex $entry 0] [lindex $entry 1]]
    }
    return $rows
}

# geometry
proc helpers::snap {value} {
    set steps [expr {round($value / $rules::grid)}]
    return [format %.3f [expr {$steps * $rules::grid}]]
}

proc helpers::name_number {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [string map {. p - m} $text]
}

proc helpers::rect {layer x0 y0 x1 y1} {
    set x0 [helpers::snap $x0]
    set y0 [helpers::snap $y0]
    set x1 [helpers::snap $x1]
    set y1 [helpers::snap $y1]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc helpers::square {layer x y size} {
    set half [expr {$size / 2.0}]
    helpers::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc helpers::pin {name layer x0 y0 x1 y1} {
    set x0 [helpers::snap $x0]
    set y0 [helpers::snap $y0]
    set x1 [helpers::snap $x1]
    set y1 [helpers::snap $y1]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# inner net name
# A flat extraction names an unlabelled net after one of its subcells'
# ports, so every net that a bench may set or probe is named in the top cell.
proc helpers::name_net {name layer x y} {
    helpers::extent $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    set x [helpers::snap $x]
    set y [helpers::snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc helpers::extent {layer x0 y0 x1 y1} {
    box values [helpers::snap $x0]um [helpers::snap $y0]um \
        [helpers::snap $x1]um [helpers::snap $y1]um
    select clear
    select area $layer
    set empty [expr {[lindex [what -list] 0] eq ""}]
    set found [select bbox]
    select clear
    if {$empty} {
        error "helpers: no $layer between ($x0, $y0) and ($x1, $y1)"
    }
    set extent {}
    foreach value $found {
        lappend extent [helpers::snap [magic::i2u $value]]
    }
    return $extent
}

proc helpers::shift {x0 y0 x1 y1 dx dy} {
    box values [helpers::snap $x0]um [helpers::snap $y0]um \
        [helpers::snap $x1]um [helpers::snap $y1]um
    select clear
    select area
    # one move, since two would pass the paint over whatever lies between
    move to [helpers::snap [expr {$x0 + $dx}]]um [helpers::snap [expr {$y0 + $dy}]]um
    select clear
}

proc helpers::via1 {x y} {
    set pad [expr {$rules::via1_size + 2 * $rules::via1_reach}]
    helpers::square metal1 $x $y $pad
    helpers::square metal2 $x $y $pad
    helpers::square via1 $x $y $rules::via1_size
}

proc helpers::via2 {x y} {
    helpers::square metal2 $x $y [expr {$rules::via2_size + 2 * $rules::via2_reach}]
    helpers::square metal3 $x $y [expr {$rules::via2_size + 2 * $rules::via2_m3_reach}]
    helpers::square via2 $x $y $rules::via2_size
}

proc helpers::via3 {x y} {
    helpers::square metal3 $x $y [expr {$rules::via3_size + 2 * $rules::via3_m3_reach}]
    helpers::square metal4 $x $y [expr {$rules::via3_size + 2 * $rules::via3_m4_reach}]
    helpers::square via3 $x $y $rules::via3_size
}

# blocks
# A block reads its cells from build/mag, and reads them from there as its
# working folder, so that the saved block names no folder for them.
proc helpers::place {cell x y {transform ""} {use ""}} {
    set x [helpers::snap $x]
    set y [helpers::snap $y]
    set here [pwd]
    cd build/mag
    set failed [catch {getcell $cell child 0um 0um parent ${x}um ${y}um {*}$transform} report]
    cd $here
    if {$failed} {
        error "helpers: cannot place $cell: $report"
    }
    if {$use ne ""} {
        identify $use
    }
    dict create cell $cell x $x y $y transform $transform
}

# The height of a port's middle, from its layer and box.
proc helpers::middle {port} {
    lassign $port - - y0 - y1
    expr {($y0 + $y1) / 2.0}
}

proc helpers::vertical {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    helpers::rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc helpers::horizontal {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    helpers::rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# A cell's bounding box, from a use at the origin that is then removed.
proc helpers::measure {cell} {
    helpers::place $cell 0 0
    set box [lmap value [box values] {helpers::snap [magic::i2u $value]}]
    delete
    return $box
}

# Where a point of a placed cell lies in the parent. Transforms are Magic's
# names, v for upside down and h for mirrored left to right.
proc helpers::placed_point {placed x y} {
    set ox [dict get $placed x]
    set oy [dict get $placed y]
    switch [dict get $placed transform] {
        "" {list [expr {$ox + $x}] [expr {$oy + $y}]}
        v {list [expr {$ox + $x}] [expr {$oy - $y}]}
        h {list [expr {$ox - $x}] [expr {$oy + $y}]}
        180 {list [expr {$ox - $x}] [expr {$oy - $y}]}
        default {error "helpers: transform \"[dict get $placed transform]\" is not one of v h 180"}
    }
}

# A port of a placed cell as its layer and box in the parent. Magic finds a
# label only in a window, so the label is read from the cell's file.
proc helpers::placed_port {placed name} {
    set cell [dict get $placed cell]
    set channel [open [file join build mag $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    foreach line $lines {
        switch [lindex $line 0] {
            magscale {
                set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
            }
            rlabel {
                if {[lindex $line end] ne $name} {
                    continue
                }
                lassign $line - layer x0 y0 x1 y1
                lassign [helpers::placed_point $placed [expr {$x0 * $scale}] [expr {$y0 * $scale}]] ax ay
                lassign [helpers::placed_point $placed [expr {$x1 * $scale}] [expr {$y1 * $scale}]] bx by
                return [list $layer [helpers::snap [expr {min($ax, $bx)}]] [helpers::snap [expr {min($ay, $by)}]] \
                    [helpers::snap [expr {max($ax, $bx)}]] [helpers::snap [expr {max($ay, $by)}]]]
            }
        }
    }
    error "helpers: $cell has no port $name"
}

proc helpers::write_views {name} {
    select top cell
    set here [pwd]
    cd build/mag
    save $name
    cd $here
    gds write build/gds/$name.gds
}
