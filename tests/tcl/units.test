package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rules.tcl]
source [file join $root lib helpers.tcl]
source [file join $root lib units.tcl]

test interleave-one-to-four {one input unit between four output units} -body {
    units::interleave {IN 1 OUT 4}
} -result {OUT OUT IN OUT OUT}

test interleave-larger-first {the group with more pairs takes the ends, listed first} -body {
    units::interleave {A 4 B 2}
} -result {A B A A B A}

test interleave-larger-last {the group with more pairs takes the ends, listed last} -body {
    units::interleave {B 2 A 4}
} -result {A B A A B A}

test interleave-even-centred {every group of even count is centred} -body {
    units::offsets [units::interleave {IN 2 OUT1 4 OUT2 4}]
} -result {OUT1 0.0 OUT2 0.0 IN 0.0}

test offsets-counted {a row of A A B behind a dummy, against centroids counted from the slots} -body {
    # slots 0 to 3 about a middle of 1.5, A at 1 and 2, B at 3
    units::offsets {"" A A B}
} -result {A 0.0 B 1.5}

test offsets-two-odd-groups {two odd groups cannot both sit in the middle} -body {
    units::offsets [units::interleave {A 1 B 1}]
} -result {A -0.5 B 0.5}

test interleave-odd-either-order {odd units take the middle by name, whichever group is listed first} -body {
    list [units::interleave {B 3 A 1}] [units::interleave {A 1 B 3}]
} -result {{B A B B} {B A B B}}

cleanupTests
