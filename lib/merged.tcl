namespace eval merged {}

# logical lines
# Each entry is the line number where the logical line starts and its text
# with continuation lines joined.
proc merged::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: a continuation line opens the netlist"
            }
            lassign [lindex $lines end] start joined
            lset lines end [list $start "$joined [string trim [string range $line 1 end]]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# schematic ports
proc merged::schematic_ports {cell files} {
    set found {}
    foreach file $files {
        set channel [open $file]
        set text [read $channel]
        close $channel
        foreach entry [merged::logical_lines $text] {
            set fields [regexp -all -inline {\S+} [lindex $entry 1]]
            if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] < 0} {
                        lappend ports $field
                    }
                }
                lappend found $file $ports
            }
        }
    }
    if {[llength $found] == 0} {
        error "merged: no schematic holds a subcircuit $cell"
    }
    if {[llength $found] > 2} {
        error "merged: more than one schematic holds a subcircuit $cell: [dict keys $found]"
    }
    return [lindex $found 1]
}

# mult beside M
# The kit divides a device's mismatch sigma by the square root of mult, and
# ngspice's M multiplies the device but leaves its mismatch alone.
proc merged::add_mult {line number} {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]]} {
        return $line
    }
    set first [lsearch -glob $fields *=*]
    if {$first < 0} {
        set first [llength $fields]
    }
    if {$first < 3} {
        error "line $number: cannot parse the device line \"$line\""
    }
    set model [lindex $fields [expr {$first - 1}]]
    set parameters [dict create]
    foreach field [lrange $fields $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field - key value]} {
            error "line $number: cannot parse \"$field\" in \"$line\""
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            error "line $number: $key is given twice in \"$line\""
        }
        dict set parameters $key $value
    }
    if {![dict exists $parameters m]} {
        return $line
    }
    set count [dict get $parameters m]
    if {![string is digit -strict $count] || $count < 1} {
        error "line $number: M is not a device count in \"$line\""
    }
    if {![string match -nocase sky130_fd_pr__* $model]} {
        error "line $number: M on $model, which is not a kit device"
    }
    if {[dict exists $parameters mult]} {
        if {[dict get $parameters mult] ne $count} {
            error "line $number: mult is not M in \"$line\""
        }
        return $line
    }
    return "$line mult=$count"
}

# parasitic capacitors in a fixed order
# Magic writes the same capacitors in an order that changes from run to run,
# and numbers them in that order. Sorted by their nodes and value and
# numbered again, two extractions of one layout give the same bytes, and
# ngspice builds the same matrix from them.
proc merged::order_capacitors {lines} {
    set bodies {}
    foreach entry $lines {
        lassign $entry number line
        if {![regexp {^[Cc]\S*\s+(\S+\s+\S+\s+\S+.*)$} $line - body]} {
            error "line $number: cannot parse the capacitor line \"$line\""
        }
        lappend bodies $body
    }
    set index 0
    lmap body [lsort $bodies] {
        set line "C$index $body"
        incr index
        set line
    }
}

# merged netlist
# The subcircuit takes the cell's name and the schematic's port order, so
# that a bench instantiates it as it does the schematic. Magic calls the
# substrate of a cell without a substrate tap VSUBS and leaves it floating.
# It is the chip's substrate, so it becomes ground, as signoff's own
# extraction ties it.
proc merged::rewrite {text cell ports} {
    set output {}
    set capacitors {}
    set subcircuits 0
    foreach entry [merged::logical_lines $text] {
        lassign $entry number line
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt"} {
            incr subcircuits
            set drawn [lrange $fields 2 end]
            if {[lsort $drawn] ne [lsort $ports]} {
                error "line $number: the layout's ports \"$drawn\" are not the schematic's \"$ports\""
            }
            lappend output ".subckt $cell $ports"
            continue
        }
        set line [join [lmap field $fields {
            if {$field eq "VSUBS"} {
                string cat 0
            } else {
                set field
            }
        }]]
        if {[string match -nocase c* $line]} {
            lappend capacitors [list $number $line]
            continue
        }
        if {[string tolower [lindex $fields 0]] eq ".ends"} {
            lappend output {*}[merged::order_capacitors $capacitors]
            set capacitors {}
        }
        lappend output [merged::add_mult $line $number]
    }
    if {$subcircuits != 1} {
        error "merged: the netlist holds $subcircuits subcircuit lines, not one"
    }
    if {[llength $capacitors]} {
        error "merged: [llength $capacitors] capacitor lines follow no .ends"
    }
    return "[join $output \n]\n"
}
