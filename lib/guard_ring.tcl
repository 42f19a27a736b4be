namespace eval guard_ring {
    variable declared {}
}

proc guard_ring::defaults {} {
    return {
        width {6 "inner width of the ring in um"}
        height {4 "inner height of the ring in um"}
        tap {p "p for a p-tap ring to VSS, n for an n-tap ring in n-well to VDD"}
        pitch {0.5 "largest centre-to-centre distance between neighbouring contacts in um"}
    }
}

proc guard_ring::check {parameters} {
    set merged [helpers::merge guard_ring [guard_ring::defaults] $parameters]
    helpers::require_number guard_ring width [dict get $merged width] 1 500
    helpers::require_number guard_ring height [dict get $merged height] 1 500
    helpers::require_number guard_ring pitch [dict get $merged pitch] $rules::ring_pitch_least 10
    if {[dict get $merged tap] ni {p n}} {
        error "guard_ring: parameter \"tap\" is \"[dict get $merged tap]\", not p or n"
    }
    foreach key {width height pitch} {
        helpers::require_on_grid guard_ring $key [dict get $merged $key]
    }
    return $merged
}

proc guard_ring::name {parameters} {
    format "ring_%s_w%s_h%s_p%s" [dict get $parameters tap] \
        [helpers::name_number [dict get $parameters width]] \
        [helpers::name_number [dict get $parameters height]] \
        [helpers::name_number [dict get $parameters pitch]]
}

proc guard_ring::net {tap} {
    expr {$tap eq "p" ? "VSS" : "VDD"}
}

proc guard_ring::draw {parameters} {
    set width [dict get $parameters width]
    set height [dict get $parameters height]
    set tap [dict get $parameters tap]
    set net [guard_ring::net $tap]
    set sides [guard_ring::ring $net $tap 0 0 $width $height [dict get $parameters pitch]]
    helpers::pin $net metal1 {*}[dict get $sides bottom]
    set band $rules::ring_band
    format "%s-tap ring to %s, inside %.2f um by %.2f um, outside %.2f um by %.2f um\n" \
        $tap $net $width $height [expr {$width + 2 * $band}] [expr {$height + 2 * $band}]
}

# Draws a ring whose inner edge is the given box, and declares it to the
# ring-continuity check. Returns the four sides of the band.
proc guard_ring::ring {name tap x0 y0 x1 y1 pitch} {
    variable declared
    set band $rules::ring_band
    set sides [dict create \
        bottom [list [expr {$x0 - $band}] [expr {$y0 - $band}] [expr {$x1 + $band}] $y0] \
        top [list [expr {$x0 - $band}] $y1 [expr {$x1 + $band}] [expr {$y1 + $band}]] \
        left [list [expr {$x0 - $band}] $y0 $x0 $y1] \
        right [list $x1 $y0 [expr {$x1 + $band}] $y1]]
    lassign [expr {$tap eq "p" ? {psubdiff psubdiffcont} : {nsubdiff nsubdiffcont}}] diffusion contact

    # well
    if {$tap eq "n"} {
        set well $rules::nwell_tap_enclosure
        helpers::rect nwell [expr {$x0 - $band - $well}] [expr {$y0 - $band - $well}] \
            [expr {$x1 + $band + $well}] [expr {$y1 + $band + $well}]
    }

    # band
    dict for {side box} $sides {
        foreach layer [list $diffusion locali metal1] {
            helpers::rect $layer {*}$box
        }
    }

    # contacts
    foreach point [guard_ring::contacts $x0 $y0 $x1 $y1 $pitch] {
        lassign $point x y
        helpers::square $contact $x $y $rules::licon_size
        helpers::square viali $x $y $rules::licon_size
    }

    lappend declared [list $name ${tap}tap $x0 $y0 $x1 $y1 $band $pitch]
    return $sides
}

# Writes the rings that a cell declared for the ring-continuity check, and
# leaves no file for a cell that declared none.
proc guard_ring::write {cell} {
    variable declared
    file delete build/rings/$cell.rings
    if {[llength $declared]} {
        file mkdir build/rings
        set channel [open build/rings/$cell.rings w]
        foreach ring $declared {
            puts $channel $ring
        }
        close $channel
    }
}

# Contact centres on the band's centre line, with one at every corner and
# the rest spread evenly, so that no two neighbours are more than the pitch
# apart once snapped to the grid.
proc guard_ring::contacts {x0 y0 x1 y1 pitch} {
    set half [expr {$rules::ring_band / 2.0}]
    set corners [list [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]]
    lassign $corners cx0 cy0 cx1 cy1
    set points {}
    foreach {ax ay bx by} [list $cx0 $cy0 $cx1 $cy0 $cx1 $cy0 $cx1 $cy1 \
            $cx1 $cy1 $cx0 $cy1 $cx0 $cy1 $cx0 $cy0] {
        set length [expr {hypot($bx - $ax, $by - $ay)}]
        set steps [expr {int(ceil($length / ($pitch - $rules::grid) - 1e-9))}]
        for {set k 0} {$k < $steps} {incr k} {
            set fraction [expr {double($k) / $steps}]
            lappend points [list [helpers::snap [expr {$ax + $fraction * ($bx - $ax)}]] \
                [helpers::snap [expr {$ay + $fraction * ($by - $ay)}]]]
        }
    }
    return $points
}
