package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]

proc page {generator} {
    set channel [open [file join $::root doc $generator.md]]
    set text [read $channel]
    close $channel
    return $text
}

proc table {generator} {
    exec tclsh [file join $::root doc parameters.tcl] $generator
}

foreach generator {transmission_gate trim_bit capacitor_array differential_pair cascode_mirror guard_ring transistor} {
    test parameters-$generator "the datasheet of $generator holds the table of its defaults" -body {
        expr {[string first [table $generator] [page $generator]] >= 0}
    } -result 1
}

test unknown-generator {a generator that does not exist fails} -body {
    table nokit_switch
} -returnCodes error -match glob -result {parameters: no generator named "nokit_switch"*}

cleanupTests
