namespace eval capacitor_array {}

proc capacitor_array::defaults {} {
    return {
        groups {{} "capacitor groups in placement order, each a name of capitals and digits and its count of unit capacitors Cu"}
        banks {{} "trim banks, each a group's name and a pair of its bit count and its step in trim units Ct"}
        fixed {{} "fixed trim units Ct, each a group's name and a count that joins the group's bottom node"}
    }
}

proc capacitor_array::check {parameters} {
    set merged [helpers::merge capacitor_array [capacitor_array::defaults] $parameters]
    set groups [dict get $merged groups]
    if {$groups eq ""} {
        error "capacitor_array: parameter \"groups\" is required"
    }
    foreach key {groups banks fixed} {
        if {[catch {dict size [dict get $merged $key]}]} {
            error "capacitor_array: parameter \"$key\" is garbled: \"[dict get $merged $key]\""
        }
    }
    dict for {group count} $groups {
        if {![regexp {^[A-Z][A-Z0-9]*$} $group]} {
            error "capacitor_array: group name \"$group\" is not capitals and digits"
        }
        helpers::require_integer capacitor_array "groups $group" $count 0 1000
    }
    dict for {group bank} [dict get $merged banks] {
        if {![dict exists $groups $group]} {
            error "capacitor_array: trim bank of unknown group \"$group\""
        }
        if {[llength $bank] != 2} {
            error "capacitor_array: trim bank of group \"$group\" is not a bit count and a step: \"$bank\""
        }
        lassign $bank bits step
        helpers::require_integer capacitor_array "banks $group bits" $bits 1 8
        helpers::require_integer capacitor_array "banks $group step" $step 1 16
    }
    dict for {group count} [dict get $merged fixed] {
        if {![dict exists $groups $group]} {
            error "capacitor_array: fixed trim units of unknown group \"$group\""
        }
        helpers::require_integer capacitor_array "fixed $group" $count 0 1000
    }
    dict for {group count} $groups {
        set fixed 0
        if {[dict exists $merged fixed $group]} {
            set fixed [dict get $merged fixed $group]
        }
        if {$count + $fixed == 0} {
            error "capacitor_array: group \"$group\" has no unit on its bottom node"
        }
    }
    return $merged
}

proc capacitor_array::name {parameters} {
    set parts {}
    dict for {group count} [dict get $parameters groups] {
        set part [string tolower $group]u$count
        if {[dict exists $parameters banks $group]} {
            lassign [dict get $parameters banks $group] bits step
            append part t$bits
            if {$step != 1} {
                append part s$step
            }
        }
        if {[dict exists $parameters fixed $group]} {
            append part f[dict get $parameters fixed $group]
        }
        lappend parts $part
    }
    return capacitor_array_[join $parts _]
}

proc capacitor_array::draw {parameters} {
    variable shape [capacitor_array::frame]
    set plan [capacitor_array::plan $parameters]
    set nets [capacitor_array::nets $parameters]
    set pitch [dict get $shape pitch]
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set lines [capacitor_array::lines $nets $rows]

    # half columns
    set exits [dict create 1 {} -1 {}]
    dict for {key half} [dict get $plan halves] {
        lassign [split $key ,] c side
        capacitor_array::place [lindex $columns $c] $side
        dict lappend exits $side {*}[capacitor_array::draw_half $half $rows $lines]
    }

    # dummy ring, shields and buses
    set left [expr {[dict get [lindex $columns 0] x] - $pitch}]
    set right [expr {[dict get [lindex $columns end] x] + $pitch}]
    set outer [expr {($rows + 1) * $pitch + [dict get $lines band]}]
    capacitor_array::draw_ring $left $right $rows $outer
    set pins [capacitor_array::draw_buses $nets $lines $exits $left $right $outer]

    # ports, in the order of the subcircuit
    foreach net [dict get $nets ports] {
        helpers::pin $net {*}[dict get $pins $net]
    }

    # report, a row a port
    set table {}
    set found [capacitor_array::centroids [dict get $plan units] $pitch]
    foreach net [dict get $nets ports] {
        lappend table {*}[lsearch -all -inline -index 0 -exact $found $net]
    }
    lassign [dict get $pins bounds] x0 y0 x1 y1
    set report [list [capacitor_array::name $parameters]]
    lappend report [format "%d x %d tiles of %.1f um, %d x %d with the ring of dummies" \
        [llength $columns] [expr {2 * $rows}] $pitch [expr {[llength $columns] + 2}] [expr {2 * $rows + 2}]]
    lappend report [format "bounding box %.2f x %.2f um, %.0f um2" \
        [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
    lappend report "" [capacitor_array::centroid_table $table]
    capacitor_array::judge $table
    return [join $report \n]
}

# placement

proc capacitor_array::frame {} {
    set pitch 6.0
    set unit 3.0
    set enclosure $rules::capm_m3_enclosure
    set plate [expr {$unit / 2.0 + $enclosure}]

    # bottom-plate tracks
    # A via2 sits on any track, so the slots are a via and a metal2 space apart,
    # and the outer ones keep their metal3 tab on the plate.
    set tab [expr {$rules::via2_size / 2.0 + $rules::via2_m3_reach}]
    set slot_pitch [expr {$rules::via2_size + $rules::m2_spacing}]
    set count [expr {int(floor(2.0 * ($plate - $tab) / $slot_pitch + 1e-9)) + 1}]
    set slots {}
    for {set k 0} {$k < $count} {incr k} {
        lappend slots [expr {($k - ($count - 1) / 2.0) * $slot_pitch}]
    }

    # A run's metal4 link lies on the column's inner edge, and a dummy's
    # contact keeps to the outer part of the unit, clear of the link.
    set margin 0.2
    set link1 [expr {$plate - 0.09}]
    set link0 [expr {$link1 - $rules::m4_width}]
    set tie [expr {0.1 - $rules::capm_width / 2.0}]

    # bus lines on metal1 are this wide
    set line 0.3

    return [dict create pitch $pitch unit $unit trim $rules::capm_width line $line tie $tie \
        enclosure $enclosure margin $margin shift [expr {$plate - $rules::capm_width / 2.0 - $enclosure}] \
        slots $slots tab $tab link [list $link0 $link1]]
}

# the trim units of a group, as bottom net and count
proc capacitor_array::trim_items {parameters group} {
    set items [dict create]
    if {[dict exists $parameters fixed $group] && [dict get $parameters fixed $group] > 0} {
        dict set items ${group}_BOT [dict get $parameters fixed $group]
    }
    if {[dict exists $parameters banks $group]} {
        lassign [dict get $parameters banks $group] bits step
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set items ${group}_B$bit [expr {$step << $bit}]
        }
    }
    return $items
}

proc capacitor_array::demand {parameters} {
    set demand [dict create]
    dict for {group cu} [dict get $parameters groups] {
        set items {}
        dict for {net count} [capacitor_array::trim_items $parameters $group] {
            lappend items [list $net $count]
        }
        set pairs 0
        set odd {}
        foreach item $items {
            incr pairs [expr {[lindex $item 1] / 2}]
            if {[lindex $item 1] % 2} {
                lappend odd [lindex $item 1]
            }
        }
        set ct_slots [expr {$pairs + ([llength $odd] + 1) / 2}]
        dict set demand $group [dict create cu $cu cu_slots [expr {($cu + 1) / 2}] \
            items $items ct_tiles [expr {($ct_slots + 1) / 2}] \
            odd [lindex [lsort -integer $odd] 0]]
    }
    return $demand
}

# grids nearest a square first
proc capacitor_array::grids {total} {
    set grids {}
    for {set ncols 2} {$ncols <= 2 * $total + 2} {incr ncols 2} {
        set least [expr {max(1, ($total + $ncols - 1) / $ncols)}]
        for {set rows $least} {$rows <= $least + $total} {incr rows} {
            lappend grids [list [expr {max($ncols, 2 * $rows)}] [expr {$ncols * $rows - $total}] $ncols $rows]
        }
    }
    set sorted {}
    foreach grid [lsort -command capacitor_array::compare $grids] {
        lappend sorted [lrange $grid 2 3]
    }
    return $sorted
}

proc capacitor_array::compare {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

proc capacitor_array::plan {parameters} {
    set shape [capacitor_array::frame]
    set demand [capacitor_array::demand $parameters]
    set total 0
    dict for {group need} $demand {
        incr total [expr {[dict get $need cu_slots] + [dict get $need ct_tiles]}]
    }
    set layout short
    foreach candidate [capacitor_array::grids $total] {
        lassign $candidate ncols rows
        if {![catch {capacitor_array::fill $demand $ncols $rows} layout]} {
            break
        }
    }
    if {$layout eq "short"} {
        error "capacitor_array: no grid of up to [expr {2 * $total + 2}] columns holds the groups"
    }
    set assigned [capacitor_array::assign $demand [dict get $layout sequence]]
    return [capacitor_array::halves $shape $layout $assigned $ncols $rows]
}

# Each half column holds one group, in a run from the array's edge, and
# dummies, so that no top plate passes a foreign bottom plate. A group with
# an odd trim item (a bit of one Ct) is anchored at the centre end of a
# column next to the middle and reaches the edge over dummies.
proc capacitor_array::fill {demand ncols rows} {
    set pool [dict create]
    set centre {}
    dict for {group need} $demand {
        dict set pool $group [list [dict get $need cu_slots] [dict get $need ct_tiles]]
        if {[dict get $need odd] ne ""} {
            lappend centre [list [dict get $need odd] $group]
        }
    }
    set order {}
    for {set c 0} {$c < $ncols} {incr c} {
        lappend order [list [expr {abs($c - ($ncols - 1) / 2.0)}] $c]
    }
    set order [lsort -real -index 0 [lsort -integer -index 1 $order]]
    if {[llength $centre] > $ncols} {
        error short
    }

    set layout [dict create]
    set sequence [dict create]
    set runs [dict create]
    foreach entry [lsort -integer -index 0 $centre] anchor $order {
        if {$entry eq ""} {
            break
        }
        set group [lindex $entry 1]
        set c [lindex $anchor 1]
        lassign [dict get $pool $group] cu ct
        set i 0
        for {} {$ct > 0 && $i < $rows} {incr i; incr ct -1} {
            dict set layout $c,$i [list $group ct]
            dict lappend sequence $group,ct [list $c $i 0] [list $c $i 1]
        }
        for {} {$cu > 0 && $i < $rows} {incr i; incr cu -1} {
            dict set layout $c,$i [list $group cu]
            dict lappend sequence $group,cu [list $c $i 0]
        }
        for {} {$i < $rows} {incr i} {
            dict set layout $c,$i [list {} cu]
        }
        dict set pool $group [list $cu $ct]
        dict set runs $c $group
    }

    set c 0
    dict for {group left} $pool {
        while {[lindex [dict get $pool $group] 0] + [lindex [dict get $pool $group] 1] > 0} {
            while {[dict exists $runs $c]} {
                incr c
            }
            if {$c >= $ncols} {
                error short
            }
            set i [capacitor_array::take pool sequence layout $group $c [expr {$rows - 1}] 0]
            for {} {$i >= 0} {incr i -1} {
                dict set layout $c,$i [list {} cu]
            }
            dict set runs $c $group
        }
    }
    for {} {$c < $ncols} {incr c} {
        if {![dict exists $runs $c]} {
            for {set i 0} {$i < $rows} {incr i} {
                dict set layout $c,$i [list {} cu]
            }
            dict set runs $c {}
        }
    }
    return [dict create layout $layout sequence $sequence runs $runs]
}

proc capacitor_array::take {poolName sequenceName layoutName group c i last} {
    upvar 1 $poolName pool $sequenceName sequence $layoutName layout
    lassign [dict get $pool $group] cu ct
    for {} {$i >= $last && $cu + $ct > 0} {incr i -1} {
        if {$cu > 0} {
            dict set layout $c,$i [list $group cu]
            dict lappend sequence $group,cu [list $c $i 0]
            incr cu -1
        } else {
            dict set layout $c,$i [list $group ct]
            dict lappend sequence $group,ct [list $c $i 1] [list $c $i 0]
            incr ct -1
        }
    }
    dict set pool $group [list $cu $ct]
    return $i
}

# Each slot of the upper half gets a net, and one for its image through the
# centre. An odd item shares its slot with another odd item of its group, or
# with a dummy.
proc capacitor_array::assign {demand sequence} {
    set assigned [dict create]
    dict for {group need} $demand {
        set bottom ${group}_BOT
        set slots [expr {[dict exists $sequence $group,cu] ? [dict get $sequence $group,cu] : {}}]
        set cu [dict get $need cu]
        set index 0
        foreach slot $slots {
            if {$index < $cu / 2} {
                dict set assigned $slot [list $group $bottom $bottom]
            } elseif {$index == $cu / 2 && $cu % 2} {
                dict set assigned $slot [list $group $bottom DUMMY]
            } else {
                dict set assigned $slot [list $group DUMMY DUMMY]
            }
            incr index
        }

        set odd {}
        set even {}
        foreach item [dict get $need items] {
            lassign $item net count
            if {$count % 2} {
                lappend odd $item
            }
            if {$count >= 2} {
                lappend even [list $net [expr {$count / 2}]]
            }
        }
        set shares {}
        foreach {first second} [lsort -integer -index 1 $odd] {
            lappend shares [list [lindex $first 0] [expr {$second eq "" ? "DUMMY" : [lindex $second 0]}]]
        }
        foreach item [lsort -integer -index 1 -decreasing $even] {
            lassign $item net pairs
            for {set p 0} {$p < $pairs} {incr p} {
                lappend shares [list $net $net]
            }
        }
        set slots [expr {[dict exists $sequence $group,ct] ? [dict get $sequence $group,ct] : {}}]
        foreach slot $slots {
            set share [expr {[llength $shares] ? [lindex $shares 0] : {DUMMY DUMMY}}]
            set shares [lrange $shares 1 end]
            dict set assigned $slot [list $group {*}$share]
        }
    }
    return $assigned
}

# The lower half of column c is the upper half of column ncols-1-c turned
# through the centre, drawn in the same local frame mirrored in y.
proc capacitor_array::halves {shape layout assigned ncols rows} {
    set pitch [dict get $shape pitch]
    set columns {}
    for {set c 0} {$c < $ncols} {incr c} {
        set x [expr {($c - ($ncols - 1) / 2.0) * $pitch}]
        lappend columns [dict create x $x sigma [expr {$x < 0 ? 1 : -1}]]
    }
    set halves [dict create]
    set units {}
    for {set c 0} {$c < $ncols} {incr c} {
        foreach side {1 -1} {
            set source [expr {$side == 1 ? $c : $ncols - 1 - $c}]
            set tiles {}
            for {set i 0} {$i < $rows} {incr i} {
                lassign [dict get $layout layout $source,$i] group kind
                set slots [expr {$kind eq "cu" ? {0} : {0 1}}]
                set nets {}
                foreach k $slots {
                    set net DUMMY
                    if {[dict exists $assigned [list $source $i $k]]} {
                        lassign [dict get $assigned [list $source $i $k]] owner upper lower
                        set net [expr {$side == 1 ? $upper : $lower}]
                    }
                    lappend nets $net
                    if {$net ne "DUMMY"} {
                        lassign [capacitor_array::slot_centre $shape $kind $i $k] x y
                        set size [dict get $shape [expr {$kind eq "cu" ? "unit" : "trim"}]]
                        set unit [list [expr {$kind eq "cu" ? "Cu" : "Ct"}] \
                            [expr {[dict get [lindex $columns $c] x] + [dict get [lindex $columns $c] sigma] * $x}] \
                            [expr {$side * $y}] [expr {$size * $size}]]
                        lappend units [list $net {*}$unit] [list ${owner}_TOP {*}$unit]
                    }
                }
                lappend tiles [list $kind $nets $group]
            }
            set half [dict create tiles $tiles group [dict get $layout runs $source]]
            dict set half tracks [capacitor_array::tracks $shape $half $c $side]
            dict set halves $c,$side $half
        }
    }
    return [dict create ncols $ncols rows $rows columns $columns halves $halves units $units]
}

proc capacitor_array::slot_centre {shape kind i k} {
    set pitch [dict get $shape pitch]
    if {$kind eq "cu"} {
        return [list 0.0 [expr {$pitch * ($i + 0.5)}]]
    }
    return [list [dict get $shape shift] [expr {$pitch * ($i + 0.25 + 0.5 * $k)}]]
}

# bottom tracks of a half column
proc capacitor_array::tracks {shape half c side} {
    set own {}
    set dummy 0
    foreach tile [lreverse [dict get $half tiles]] {
        foreach net [lreverse [lindex $tile 1]] {
            if {$net eq "DUMMY"} {
                set dummy 1
            } elseif {$net ni $own} {
                lappend own $net
            }
        }
    }
    set count [llength [dict get $shape slots]]
    if {[llength $own] + $dummy > $count} {
        error "capacitor_array: half column $c,$side needs [expr {[llength $own] + $dummy}] bottom tracks, more than its $count slots"
    }
    set tracks [dict create]
    if {$dummy} {
        dict set tracks DUMMY 0
    }
    set k [expr {$count - 1}]
    foreach net $own {
        dict set tracks $net $k
        incr k -1
    }
    return $tracks
}

# centroids

# Units are {net kind x y area} in um from the array centre; a row a net
# gives its count of each kind and its centroid's dx, dy and distance in
# pitches.
proc capacitor_array::centroids {units pitch} {
    set sums [dict create]
    foreach unit $units {
        lassign $unit net kind x y weight
        if {![dict exists $sums $net]} {
            dict set sums $net [list {} 0.0 0.0 0.0]
        }
        lassign [dict get $sums $net] kinds total sx sy
        dict incr kinds $kind
        dict set sums $net [list $kinds [expr {$total + $weight}] \
            [expr {$sx + $weight * $x}] [expr {$sy + $weight * $y}]]
    }
    set rows {}
    dict for {net sum} $sums {
        lassign $sum kinds total sx sy
        set dx [expr {$sx / $total / $pitch}]
        set dy [expr {$sy / $total / $pitch}]
        lappend rows [list $net $kinds $dx $dy [expr {hypot($dx, $dy)}]]
    }
    return $rows
}

proc capacitor_array::worst {rows} {
    set worst {}
    foreach row $rows {
        if {$worst eq "" || [lindex $row 4] > [lindex $worst 4]} {
            set worst $row
        }
    }
    return $worst
}

# exactly half a pitch passes
proc capacitor_array::judge {rows} {
    set worst [capacitor_array::worst $rows]
    if {$worst eq ""} {
        error "capacitor_array: no unit to take a centroid of"
    }
    lassign $worst net kinds dx dy distance
    if {$distance > 0.5 + 1e-9} {
        error [format "capacitor_array: the centroid of %s lies %.4f pitches from the array centre, more than half a pitch" $net $distance]
    }
    return $worst
}

proc capacitor_array::centroid_table {rows} {
    set lines [list [format "%-8s %-14s %8s %8s %9s" net units dx dy distance]]
    foreach row $rows {
        lassign $row net kinds dx dy distance
        set units {}
        foreach kind [lsort -decreasing [dict keys $kinds]] {
            lappend units "[dict get $kinds $kind] $kind"
        }
        lappend lines [format "%-8s %-14s %8.4f %8.4f %9.4f" $net [join $units ", "] $dx $dy $distance]
    }
    lassign [capacitor_array::worst $rows] net kinds dx dy distance
    lappend lines "" [format "offsets in pitches from the array centre; the largest is %.4f (%s), the limit 0.5" $distance $net]
    return [join $lines \n]
}

proc capacitor_array::nets {parameters} {
    set top {}
    set bottom {}
    set ports {}
    dict for {group count} [dict get $parameters groups] {
        set own [list ${group}_BOT]
        if {[dict exists $parameters banks $group]} {
            for {set bit 0} {$bit < [lindex [dict get $parameters banks $group] 0]} {incr bit} {
                lappend own ${group}_B$bit
            }
        }
        lappend top ${group}_TOP
        lappend bottom {*}$own
        lappend ports ${group}_TOP {*}$own
    }
    lappend ports DUMMY

    # The top plates of K0 to K3 are switched to VCM in phase 1, and any
    # capacitance they hold to the other integrator takes away the unsettled
    # difference of the two virtual grounds every period. Their buses face
    # only their own integrator's nets, and CA and CB, never switched, face
    # each other.
    set order {K1_TOP CA_TOP CB_TOP K2_TOP K3_TOP K0_TOP}
    set top [concat [lmap net $order {expr {$net in $top ? $net : [continue]}}] \
        [lmap net $top {expr {$net in $order ? [continue] : $net}}]]
    return [dict create top $top bottom $bottom ports $ports]
}

# drawing

# Buses run outside the ring at both ends of the array, metal5 for the top
# nets over the dummies' metal3 sheet and metal1 for the bottom nets under
# it, and are joined end to end on the left (top) and right (bottom).
proc capacitor_array::lines {nets rows} {
    variable shape
    set pitch [dict get $shape pitch]
    set ring [expr {($rows + 1) * $pitch}]
    set start [expr {$ring + 0.5}]
    set top_pitch [expr {$rules::m5_width + $rules::m5_spacing}]
    set line [dict get $shape line]
    set bottom_pitch [expr {2 * $line}]
    set lines [dict create]
    set k 0
    foreach net [dict get $nets top] {
        set y0 [expr {$start + $k * $top_pitch}]
        dict set lines $net [list $y0 [expr {$y0 + $rules::m5_width}]]
        incr k
    }
    set k 0
    foreach net [dict get $nets bottom] {
        set y0 [expr {$start + $k * $bottom_pitch}]
        dict set lines $net [list $y0 [expr {$y0 + $line}]]
        incr k
    }
    set height [expr {max([llength [dict get $nets top]] * $top_pitch - $rules::m5_spacing, \
        [llength [dict get $nets bottom]] * $bottom_pitch - $line)}]
    dict set lines band [expr {$start - $ring + $height + 1.0}]
    return $lines
}

proc capacitor_array::place {column side} {
    variable transform [list [dict get $column x] [dict get $column sigma] $side]
}

proc capacitor_array::array_x {x} {
    variable transform
    lassign $transform origin sigma
    return [expr {$origin + $sigma * $x}]
}

# paints a box given in the local frame of a half column
proc capacitor_array::paint {layer x0 y0 x1 y1} {
    variable transform
    lassign $transform origin sigma side
    set ax0 [expr {$origin + $sigma * $x0}]
    set ax1 [expr {$origin + $sigma * $x1}]
    set ay0 [expr {$side * $y0}]
    set ay1 [expr {$side * $y1}]
    helpers::rect $layer [expr {min($ax0, $ax1)}] [expr {min($ay0, $ay1)}] \
        [expr {max($ax0, $ax1)}] [expr {max($ay0, $ay1)}]
}

# One routine paints both sizes, so that Cu and Ct have the same enclosures.
# A dummy ties its plates through a narrow contact and a via3, clear of the
# link that may pass over it.
proc capacitor_array::draw_unit {size cx cy dummy slot} {
    variable shape
    set enclosure [dict get $shape enclosure]
    set margin [dict get $shape margin]
    set reach $rules::via3_m4_reach
    set x0 [expr {$cx - $size / 2.0}]
    set x1 [expr {$cx + $size / 2.0}]
    set y0 [expr {$cy - $size / 2.0}]
    set y1 [expr {$cy + $size / 2.0}]
    set via0 [expr {$y1 + $rules::capm_via2_spacing}]
    set tab0 [expr {$via0 - $rules::via2_m3_reach}]

    capacitor_array::paint mimcap $x0 $y0 $x1 $y1
    capacitor_array::paint metal3 [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] \
        [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}]
    if {$dummy} {
        set c0 [expr {$cx + [dict get $shape tie]}]
        set c1 [expr {$c0 + $rules::capm_contact_size}]
        set via1 [expr {$via0 + $rules::via3_size}]
        capacitor_array::paint metal3 [expr {$c0 - $rules::via3_m3_reach}] $tab0 \
            [expr {$c1 + $rules::via3_m3_reach}] [expr {$via1 + $rules::via3_m3_reach}]
        capacitor_array::paint metal4 [expr {$c0 - $reach}] [expr {$y0 + $margin - $reach}] \
            [expr {$c1 + $reach}] [expr {$via1 + $reach}]
        capacitor_array::paint mimcc $c0 [expr {$y0 + $margin}] $c1 [expr {$y1 - $margin}]
        capacitor_array::paint via3 $c0 $via0 $c1 $via1
    } else {
        capacitor_array::paint metal4 [expr {$x0 + $margin - $reach}] [expr {$y0 + $margin - $reach}] \
            [expr {$x1 - $margin + $reach}] [expr {$y1 - $margin + $reach}]
        capacitor_array::paint mimcc [expr {$x0 + $margin}] [expr {$y0 + $margin}] \
            [expr {$x1 - $margin}] [expr {$y1 - $margin}]
    }
    if {$slot eq ""} {
        return
    }

    # tab and via2
    set tab [dict get $shape tab]
    set plate0 [expr {$x0 - $enclosure}]
    set plate1 [expr {$x1 + $enclosure}]
    set piece [expr {max($plate0, min($slot - $tab, $plate1 - 2 * $tab))}]
    set half [expr {$rules::via2_size / 2.0}]
    set via1 [expr {$via0 + $rules::via2_size}]
    capacitor_array::paint metal3 [expr {min($slot - $tab, $piece)}] $tab0 \
        [expr {max($slot + $tab, $piece + 2 * $tab)}] [expr {$via1 + $rules::via2_m3_reach}]
    capacitor_array::paint metal2 [expr {$slot - $half}] [expr {$via0 - $rules::via2_reach}] \
        [expr {$slot + $half}] [expr {$via1 + $rules::via2_reach}]
    capacitor_array::paint via2 [expr {$slot - $half}] $via0 [expr {$slot + $half}] $via1
}

proc capacitor_array::via4 {x y} {
    set half [expr {$rules::via4_size / 2.0}]
    capacitor_array::paint metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    capacitor_array::paint via4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# half column, from the centre line (y = 0) out to the buses
proc capacitor_array::draw_half {half rows lines} {
    variable shape
    set pitch [dict get $shape pitch]
    set slots [dict get $shape slots]
    set tracks [dict get $half tracks]
    set margin [dict get $shape margin]
    set reach $rules::via3_m4_reach
    set ring [expr {($rows + 1) * $pitch}]

    # units
    set lowest [dict create]
    set real [dict create]
    set i 0
    foreach tile [dict get $half tiles] {
        lassign $tile kind nets group
        set size [dict get $shape [expr {$kind eq "cu" ? "unit" : "trim"}]]
        set k 0
        foreach net $nets {
            lassign [capacitor_array::slot_centre $shape $kind $i $k] cx cy
            set dummy [expr {$net eq "DUMMY"}]
            capacitor_array::draw_unit $size $cx $cy $dummy [lindex $slots [dict get $tracks $net]]
            if {![dict exists $lowest $net]} {
                dict set lowest $net [expr {$cy + $size / 2.0 + $rules::capm_via2_spacing}]
            }
            if {!$dummy} {
                dict lappend real $group [list $cy $size]
            }
            incr k
        }
        incr i
    }

    # bottom tracks
    set exits {}
    set width [expr {$rules::m2_width / 2.0}]
    dict for {net y0} $lowest {
        set x [lindex $slots [dict get $tracks $net]]
        if {$net eq "DUMMY"} {
            # dummies join the metal3 sheet beyond the ring
            set side2 [expr {$rules::via2_size / 2.0}]
            set v0 [expr {$ring + 0.2}]
            set v1 [expr {$v0 + $rules::via2_size}]
            capacitor_array::paint metal2 [expr {$x - $width}] $y0 [expr {$x + $width}] $v1
            capacitor_array::paint metal2 [expr {$x - $side2}] [expr {$v0 - $rules::via2_reach}] \
                [expr {$x + $side2}] [expr {$v1 + $rules::via2_reach}]
            capacitor_array::paint via2 [expr {$x - $side2}] $v0 [expr {$x + $side2}] $v1
            continue
        }
        lassign [dict get $lines $net] l0 l1
        set centre [expr {($l0 + $l1) / 2.0}]
        set side1 [expr {$rules::via1_size / 2.0}]
        set long [expr {$side1 + $rules::via1_reach}]
        capacitor_array::paint metal2 [expr {$x - $width}] $y0 [expr {$x + $width}] [expr {$centre + $long}]
        capacitor_array::paint metal2 [expr {$x - $side1}] [expr {$centre - $long}] [expr {$x + $side1}] [expr {$centre + $long}]
        capacitor_array::paint metal1 [expr {$x - $long}] $l0 [expr {$x + $long}] $l1
        capacitor_array::paint via1 [expr {$x - $side1}] [expr {$centre - $side1}] [expr {$x + $side1}] [expr {$centre + $side1}]
        lappend exits [capacitor_array::landing $net [expr {$x - $long}] [expr {$x + $long}]]
    }

    # top plates
    lassign [dict get $shape link] link0 link1
    set via4 [expr {$rules::via4_size / 2.0}]
    set group [dict get $half group]
    if {[dict exists $real $group]} {
        lassign [lindex [lsort -real -index 0 [dict get $real $group]] 0] cy size
        lassign [dict get $lines ${group}_TOP] l0 l1
        set centre [expr {($l0 + $l1) / 2.0}]
        set x [expr {($link0 + $link1) / 2.0}]
        capacitor_array::paint metal4 $link0 [expr {$cy - $size / 2.0 + $margin - $reach}] $link1 $centre
        capacitor_array::via4 $x $centre
        lappend exits [capacitor_array::landing ${group}_TOP [expr {$x - $via4}] [expr {$x + $via4}]]
    }
    return $exits
}

proc capacitor_array::landing {net x0 x1} {
    set a [capacitor_array::array_x $x0]
    set b [capacitor_array::array_x $x1]
    return [list $net [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# ring of dummies on the metal3 sheet
proc capacitor_array::draw_ring {left right rows outer} {
    variable shape
    set pitch [dict get $shape pitch]
    set unit [dict get $shape unit]
    set plate [expr {$unit / 2.0 + [dict get $shape enclosure]}]
    set edge [expr {$rows * $pitch}]
    set sheet [expr {$edge + $pitch / 2.0 - $plate}]
    helpers::rect metal3 [expr {$left - $plate}] $sheet [expr {$right + $plate}] $outer
    helpers::rect metal3 [expr {$left - $plate}] [expr {-$outer}] [expr {$right + $plate}] [expr {-$sheet}]
    foreach x [list $left $right] {
        helpers::rect metal3 [expr {$x - $plate}] [expr {-$sheet}] [expr {$x + $plate}] $sheet
    }
    for {set x $left} {$x <= $right + 1e-6} {set x [expr {$x + $pitch}]} {
        foreach side {1 -1} {
            capacitor_array::place [dict create x $x sigma [expr {$x < 0 ? 1 : -1}]] $side
            capacitor_array::draw_unit $unit 0.0 [expr {$edge + $pitch / 2.0}] 1 ""
        }
    }
    for {set i 0} {$i < $rows} {incr i} {
        foreach x [list $left $right] {
            foreach side {1 -1} {
                capacitor_array::place [dict create x $x sigma [expr {$x < 0 ? 1 : -1}]] $side
                capacitor_array::draw_unit $unit 0.0 [expr {$pitch * ($i + 0.5)}] 1 ""
            }
        }
    }
}

# one end of each landing of a net on one side of the array
proc capacitor_array::landings {exits side net end} {
    set found {}
    foreach landing [dict get $exits $side] {
        if {[lindex $landing 0] eq $net} {
            lappend found [lindex $landing $end]
        }
    }
    return $found
}

proc capacitor_array::draw_buses {nets lines exits left right outer} {
    variable shape
    set pitch [dict get $shape pitch]
    set inner_left [expr {$left - $pitch / 2.0}]
    set inner_right [expr {$right + $pitch / 2.0}]
    set top_pitch [expr {$rules::m5_width + $rules::m5_spacing}]
    set line [dict get $shape line]
    set bottom_pitch [expr {2 * $line}]
    set pins [dict create]

    # top nets on metal5, joined on the left
    set k 0
    set x0 $inner_left
    foreach net [dict get $nets top] {
        set x1 [expr {$inner_left - $k * $top_pitch}]
        set x0 [expr {$x1 - $rules::m5_width}]
        lassign [dict get $lines $net] l0 l1
        helpers::rect metal5 $x0 [expr {-$l1}] $x1 $l1
        foreach side {1 -1} {
            set far [capacitor_array::landings $exits $side $net 2]
            if {$far ne ""} {
                helpers::rect metal5 $x0 [expr {min($side * $l0, $side * $l1)}] \
                    [expr {[tcl::mathfunc::max {*}$far] + $rules::via4_m5_reach}] \
                    [expr {max($side * $l0, $side * $l1)}]
            }
        }
        dict set pins $net [list metal5 $x0 -0.8 $x1 0.8]
        incr k
    }
    set left_edge $x0

    # bottom nets on metal1, joined on the right
    set k 0
    set x1 $inner_right
    foreach net [dict get $nets bottom] {
        set x0 [expr {$inner_right + $line + $k * $bottom_pitch}]
        set x1 [expr {$x0 + $line}]
        lassign [dict get $lines $net] l0 l1
        helpers::rect metal1 $x0 [expr {-$l1}] $x1 $l1
        foreach side {1 -1} {
            set near [capacitor_array::landings $exits $side $net 1]
            if {$near ne ""} {
                helpers::rect metal1 [tcl::mathfunc::min {*}$near] [expr {min($side * $l0, $side * $l1)}] \
                    $x1 [expr {max($side * $l0, $side * $l1)}]
            }
        }
        dict set pins $net [list metal1 $x0 -0.5 $x1 0.5]
        incr k
    }

    dict set pins DUMMY [list metal3 [expr {$left - 1.5}] [expr {$outer - 1.5}] [expr {$left - 1.0}] [expr {$outer - 1.0}]]
    dict set pins bounds [list $left_edge [expr {-$outer}] $x1 $outer]
    return $pins
}
