package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rules.tcl]
source [file join $root lib helpers.tcl]
source [file join $root lib capacitor_array.tcl]

set small {groups {CA 4 CB 4} banks {CB {2 1}}}
set full {groups {CA 50 CB 117 K1 24 K2 52 K3 2 K0 2} banks {K1 {5 1} K2 {6 2} K3 {4 1}} fixed {K0 3}}

proc rounded {rows} {
    set out {}
    foreach row $rows {
        lassign $row net kinds dx dy distance
        lappend out [list $net $kinds [format %.4f $dx] [format %.4f $dy] [format %.4f $distance]]
    }
    return $out
}

proc counts {parameters} {
    set plan [capacitor_array::plan [capacitor_array::check $parameters]]
    set counts [dict create]
    foreach unit [dict get $plan units] {
        dict incr counts [lindex $unit 0]
    }
    return [lsort -stride 2 $counts]
}

test name-from-parameters {two arrays are two cells} -body {
    list [capacitor_array::name [capacitor_array::check $small]] \
        [capacitor_array::name [capacitor_array::check $full]]
} -result {capacitor_array_cau4_cbu4t2 capacitor_array_cau50_cbu117_k1u24t5_k2u52t6s2_k3u2t4_k0u2f3}

test centroid-hand-placed {a 2 x 2 array at a 6 um pitch, three units of A and one of B} -body {
    rounded [capacitor_array::centroids {
        {A Cu -3 3 9} {A Cu 3 3 9} {A Cu -3 -3 9} {B Cu 3 -3 9}
    } 6.0]
} -result {{A {Cu 3} -0.1667 0.1667 0.2357} {B {Cu 1} 0.5000 -0.5000 0.7071}}

test centroid-weighted {a Ct counts by its area against a Cu} -body {
    rounded [capacitor_array::centroids {{A Cu -3 0 9} {A Ct 6 0 1}} 6.0]
} -result {{A {Cu 1 Ct 1} -0.3500 0.0000 0.3500}}

test worst-large-group-first {the worst of two unequal groups, the larger listed first} -body {
    lindex [capacitor_array::worst [capacitor_array::centroids {
        {A Cu -3 3 9} {A Cu 3 3 9} {A Cu -3 -3 9} {B Cu 3 -3 9}
    } 6.0]] 0
} -result B

test worst-small-group-first {the worst of two unequal groups, the smaller listed first} -body {
    lindex [capacitor_array::worst [capacitor_array::centroids {
        {B Cu 3 -3 9} {A Cu -3 3 9} {A Cu 3 3 9} {A Cu -3 -3 9}
    } 6.0]] 0
} -result B

test half-pitch-passes {a centroid exactly half a pitch from the centre passes} -body {
    lindex [capacitor_array::judge [capacitor_array::centroids {{A Ct 3.0 0.0 1}} 6.0]] 4
} -result 0.5

test past-half-pitch-fails {a centroid just past half a pitch fails} -body {
    capacitor_array::judge [capacitor_array::centroids {{A Ct 3.006 0.0 1}} 6.0]
} -returnCodes error -result {capacitor_array: the centroid of A lies 0.5010 pitches from the array centre, more than half a pitch}

test small-array-centroids {the small array's largest offset is its one-Ct bit next to the centre} -body {
    set plan [capacitor_array::plan [capacitor_array::check $small]]
    lrange [capacitor_array::judge [capacitor_array::centroids [dict get $plan units] 6.0]] 0 0
} -result CB_B0

test full-array-worst {the biquad array's largest offset is 2.5 um, a one-Ct bit} -body {
    set plan [capacitor_array::plan [capacitor_array::check $full]]
    set worst [capacitor_array::judge [capacitor_array::centroids [dict get $plan units] 6.0]]
    format %.4f [lindex $worst 4]
} -result 0.4167

test full-array-counts {the biquad array places every unit of its counts} -body {
    counts $full
} -result {CA_BOT 50 CA_TOP 50 CB_BOT 117 CB_TOP 117 K0_BOT 5 K0_TOP 5 K1_B0 1 K1_B1 2 K1_B2 4 K1_B3 8 K1_B4 16 K1_BOT 24 K1_TOP 55 K2_B0 2 K2_B1 4 K2_B2 8 K2_B3 16 K2_B4 32 K2_B5 64 K2_BOT 52 K2_TOP 178 K3_B0 1 K3_B1 2 K3_B2 4 K3_B3 8 K3_BOT 2 K3_TOP 17}

proc written {cell} {
    global root
    close [file tempfile file .spice]
    exec tclsh [file join $root lib capacitor_array_netlist.tcl] $cell $file
    set lines [devices $file]
    file delete $file
    return $lines
}

proc devices {file} {
    set channel [open $file]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

test top-bus-order {the switched top plates face their own integrator, and other groups follow in order} -body {
    list [dict get [capacitor_array::nets [capacitor_array::check $full]] top] \
        [dict get [capacitor_array::nets [capacitor_array::check $small]] top] \
        [dict get [capacitor_array::nets [capacitor_array::check {groups {CB 4 X 2 CA 4}}]] top]
} -result {{K1_TOP CA_TOP CB_TOP K2_TOP K3_TOP K0_TOP} {CA_TOP CB_TOP} {CA_TOP CB_TOP X_TOP}}

test top-bus-ports {the bus order leaves the subcircuit's ports in the order of the groups} -body {
    lrange [dict get [capacitor_array::nets [capacitor_array::check $full]] ports] 0 3
} -result {CA_TOP CA_BOT CB_TOP CB_BOT}

test full-netlist-current {the committed netlist of the biquad array is the script's output} -body {
    set cell [capacitor_array::name [capacitor_array::check $full]]
    expr {[written $cell] eq [devices [file join $root lib capacitor_array_full.spice]]}
} -result 1

test small-netlist-agrees {the written subcircuit of the small array holds the script's devices} -body {
    set cell [capacitor_array::name [capacitor_array::check $small]]
    expr {[written $cell] eq [devices [file join $root lib capacitor_array.spice]]}
} -result 1

test negative-count {a negative unit count fails} -body {
    capacitor_array::check {groups {CA -1 CB 4}}
} -returnCodes error -result {capacitor_array: parameter "groups CA" = -1 is outside 0 to 1000}

test fractional-count {a unit count that is no whole number fails} -body {
    capacitor_array::check {groups {CA 2.5}}
} -returnCodes error -result {capacitor_array: parameter "groups CA" is not a whole number: "2.5"}

test unknown-group {a trim bank of a group that is not listed fails} -body {
    capacitor_array::check {groups {CA 4 CB 4} banks {CC {2 1}}}
} -returnCodes error -result {capacitor_array: trim bank of unknown group "CC"}

test missing-parameter {an array without groups fails} -body {
    capacitor_array::check {banks {CB {2 1}}}
} -returnCodes error -result {capacitor_array: parameter "groups" is required}

test garbled-list {a parameter list of odd length fails} -body {
    capacitor_array::check {groups {CA 4} banks}
} -returnCodes error -result {capacitor_array: garbled parameter list "groups {CA 4} banks"}

test unknown-parameter {an unknown parameter fails} -body {
    capacitor_array::check {groups {CA 4} pitch 5}
} -returnCodes error -result {capacitor_array: unknown parameter "pitch"}

cleanupTests
