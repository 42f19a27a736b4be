package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib load.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set bias_cells {
    {mos_n_w7_l6_u1_diode_d2 {D VSS} VSS ptap}
    {mos_p_w7_l4_u1_diode_d2 {D VDD} VDD ntap}
    {mos_n_w7_l4_u2_capacitor_d0 {G VSS} VSS ptap}
    {mos_p_w7_l4_u2_capacitor_d0 {G VDD} VDD ntap}
    {mos_n_w1_l1_u1_d2 {D G S VSS} VSS ptap}
}

# sizes at the ends of the ranges, drawn beside the bias network's cells
set corner_cells {
    {type nfet_01v8 w 0.42 l 0.3 units 2 dummies 1 connect device}
    {type pfet_01v8_lvt w 0.42 l 0.35 units 1 dummies 2 connect diode}
    {type pfet_01v8 w 0.42 l 0.3 units 3 dummies 0 connect capacitor}
    {type nfet_01v8_lvt w 20 l 8 units 2 dummies 2 connect device}
}

proc named {parameters} {
    transistor::name [transistor::check $parameters]
}

# Draws the bias network's cells and the corner cells in Magic in a scratch
# folder, once, and returns the folder with each cell's .mag, declared rings
# and count of errors in Magic's full rules.
proc drawn {} {
    variable drawn_folder
    if {[info exists drawn_folder]} {
        return $drawn_folder
    }
    set folder [makeDirectory transistor_cells]
    set script [file join $folder draw.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $::root lib load.tcl]]
    puts $channel [list cd $folder]
    puts $channel [list set wanted [lmap cell $::bias_cells {lindex $cell 0}]]
    puts $channel [list set corners $::corner_cells]
    puts $channel {
        set drawn {}
        foreach entry $cells {
            lassign $entry generator parameters
            if {$generator eq "transistor"} {
                lappend drawn $parameters
            }
        }
        foreach parameters [concat $drawn $corners] {
            set checked [transistor::check $parameters]
            set name [transistor::name $checked]
            if {$name ni $wanted && $parameters ni $corners} {
                continue
            }
            set guard_ring::declared {}
            load $name
            transistor::draw $checked
            save $name
            set rings [open $name.rings w]
            puts -nonewline $rings [join $guard_ring::declared \n]
            close $rings

            select top cell
            drc style drc(full)
            drc check
            drc catchup
            set count [open $name.drc w]
            puts -nonewline $count [drc list count total]
            close $count
        }
        quit -noprompt
    }
    close $channel
    exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script 2>@1
    set drawn_folder $folder
}

# Port labels of a saved cell in port order, each with its layer and
# whether it reaches the cell's left edge.
proc ports {cell} {
    set channel [open [file join [drawn] $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set left 1e9
    set layer ""
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line - layer
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) } $line - x0]} {
            set left [expr {min($left, $x0)}]
        }
    }
    set found {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^rlabel (\S+) (-?\d+) \S+ \S+ \S+ \S+ (\S+)$} $line - layer x0 name] \
                && [regexp {^port (\d+) } $next - index]} {
            lappend found [list $index $name $layer [expr {$x0 <= $left}]]
        }
    }
    lmap port [lsort -integer -index 0 $found] {lrange $port 1 end}
}

test name-from-parameters {two sizes are two cells, the connection named unless a plain device} -body {
    list [named {}] [named {type pfet_01v8_lvt w 2.5 l 0.35 units 3 dummies 0 connect diode}]
} -result {mos_n_w2_l1_u1_d2 mos_plvt_w2p5_l0p35_u3_diode_d0}

test bias-network-names {the library's entries give the names the bias network uses} -body {
    cell_names $cells transistor
} -result [lmap cell $bias_cells {lindex $cell 0}]

test row-with-dummies {the units stand between two dummies} -body {
    transistor::row [transistor::check {units 3}]
} -result {D U U U D}

test row-without-dummies {no dummies leaves the units alone} -body {
    transistor::row [transistor::check {units 2 dummies 0}]
} -result {U U}

test ports-of-connections {each connection has its ports, the rail last} -body {
    lmap parameters {{connect device} {connect diode} {type pfet_01v8 connect capacitor}} {
        transistor::ports [transistor::check $parameters]
    }
} -result {{D G S VSS} {D VSS} {G VDD}}

test unknown-type {a device outside the four fails} -body {
    transistor::check {type nokit_nfet}
} -returnCodes error -match glob -result {transistor: parameter "type" is "nokit_nfet", not one of *}

test lvt-length-under-least {a low-threshold pfet just under 0.35 um fails} -body {
    transistor::check {type pfet_01v8_lvt l 0.345}
} -returnCodes error -result {transistor: parameter "l" = 0.345 is outside 0.35 to 8}

test length-under-least {an nfet just under 0.3 um, where the kit puts gate pads under the diffusion, fails} -body {
    transistor::check {l 0.295}
} -returnCodes error -result {transistor: parameter "l" = 0.295 is outside 0.3 to 8}

test long-length {a gate of 8 um passes} -body {
    dict get [transistor::check {l 8}] l
} -result 8

test length-over-most {a gate just over 8 um fails} -body {
    transistor::check {l 8.005}
} -returnCodes error -result {transistor: parameter "l" = 8.005 is outside 0.3 to 8}

test narrow-finger {a finger just under the kit's 0.42 um fails} -body {
    transistor::check {w 0.415}
} -returnCodes error -result {transistor: parameter "w" = 0.415 is outside 0.42 to 20}

test off-grid {a width off the 5 nm grid fails} -body {
    transistor::check {w 2.002}
} -returnCodes error -result {transistor: parameter "w" = 2.002 is off the 0.005 um grid}

test no-units {no unit fails} -body {
    transistor::check {units 0}
} -returnCodes error -result {transistor: parameter "units" = 0 is outside 1 to 32}

test fractional-units {a fraction of a unit fails} -body {
    transistor::check {units 1.5}
} -returnCodes error -result {transistor: parameter "units" is not a whole number: "1.5"}

test too-many-dummies {three dummy fingers a side fail} -body {
    transistor::check {dummies 3}
} -returnCodes error -result {transistor: parameter "dummies" = 3 is outside 0 to 2}

test unknown-connection {a connection other than the three fails} -body {
    transistor::check {connect resistor}
} -returnCodes error -result {transistor: parameter "connect" is "resistor", not device, diode or capacitor}

test unknown-parameter {a parameter of another generator fails} -body {
    transistor::check {fingers 4}
} -returnCodes error -result {transistor: unknown parameter "fingers"}

test garbled-list {a parameter list of odd length fails} -body {
    transistor::check {w}
} -returnCodes error -match glob -result {transistor: garbled parameter list *}

foreach cell $bias_cells {
    lassign $cell name names rail tap
    test port-labels-$name "$name has its ports on metal 2, each reaching the left edge" -body {
        ports $name
    } -result [lmap port $names {list $port metal2 1}]

    test ring-declared-$name "$name declares its one $tap ring on $rail" -body {
        set channel [open [file join [drawn] $name.rings]]
        set rings [split [string trim [read $channel]] \n]
        close $channel
        lmap ring $rings {lrange $ring 0 1}
    } -result [list [list $rail $tap]]
}

proc drc_count {name} {
    set channel [open [file join [drawn] $name.drc]]
    set count [string trim [read $channel]]
    close $channel
    return $count
}

foreach cell $bias_cells {
    set name [lindex $cell 0]
    test drc-$name "$name has no error in Magic's full rules" -body {
        drc_count $name
    } -result 0
}

foreach parameters $corner_cells {
    set name [named $parameters]
    test drc-$name "the corner cell $name has no error in Magic's full rules" -body {
        drc_count $name
    } -result 0
}

cleanupTests
