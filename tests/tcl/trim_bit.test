package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rules.tcl]
source [file join $root lib helpers.tcl]
source [file join $root lib transmission_gate.tcl]
source [file join $root lib trim_bit.tcl]

proc named {parameters} {
    trim_bit::name [trim_bit::check $parameters]
}

test name-from-parameters {the three sizes are the three cells of lib/trim_bit.spice} -body {
    list [named {wn 1 wp 1 wh 0.42 l 0.15}] [named {wn 2 wp 2 wh 0.42 l 0.15}] [named {wn 4 wp 4 wh 1.2 l 0.15}]
} -result {trim_n1_p1_h0p42_l0p15 trim_n2_p2_h0p42_l0p15 trim_n4_p4_h1p2_l0p15}

test defaults-merged {a missing parameter takes its default} -body {
    named {}
} -result trim_n1_p1_h0p42_l0p15

test garbled-list {a parameter list of odd length fails} -body {
    trim_bit::check {wn 2 wp}
} -returnCodes error -match glob -result {trim_bit: garbled parameter list *}

test unknown-parameter {an unknown parameter fails} -body {
    trim_bit::check {wn 2 nf 2}
} -returnCodes error -result {trim_bit: unknown parameter "nf"}

test not-a-number {a width that is no number fails} -body {
    trim_bit::check {wp two}
} -returnCodes error -result {trim_bit: parameter "wp" is not a number: "two"}

test nfet-under-minimum {an nfet just under 1 um, too short for two straps, fails} -body {
    trim_bit::check {wn 0.995}
} -returnCodes error -result {trim_bit: parameter "wn" = 0.995 is outside 1 to 8}

test nfet-over-maximum {an nfet just over 8 um fails} -body {
    trim_bit::check {wn 8.005}
} -returnCodes error -result {trim_bit: parameter "wn" = 8.005 is outside 1 to 8}

test pfet-under-minimum {a pfet just under 1 um fails} -body {
    trim_bit::check {wp 0.995}
} -returnCodes error -result {trim_bit: parameter "wp" = 0.995 is outside 1 to 8}

test pfet-over-maximum {a pfet just over 8 um fails} -body {
    trim_bit::check {wp 8.005}
} -returnCodes error -result {trim_bit: parameter "wp" = 8.005 is outside 1 to 8}

test length-under-minimum {a length just under 0.15 um fails} -body {
    trim_bit::check {l 0.145}
} -returnCodes error -result {trim_bit: parameter "l" = 0.145 is outside 0.15 to 0.5}

test length-over-maximum {a length just over 0.5 um fails} -body {
    trim_bit::check {l 0.505}
} -returnCodes error -result {trim_bit: parameter "l" = 0.505 is outside 0.15 to 0.5}

test hold-under-minimum {a hold nfet just under the kit's 0.42 um fails} -body {
    trim_bit::check {wh 0.415}
} -returnCodes error -result {trim_bit: parameter "wh" = 0.415 is outside 0.42 to 2}

test hold-over-maximum {a hold nfet just over 2 um fails} -body {
    trim_bit::check {wh 2.005}
} -returnCodes error -result {trim_bit: parameter "wh" = 2.005 is outside 0.42 to 2}

test limits-pass {widths and length at their limits pass} -body {
    named {wn 8 wp 1 wh 2 l 0.5}
} -result trim_n8_p1_h2_l0p5

test off-grid {a width off the 5 nm grid fails} -body {
    trim_bit::check {wn 2.002}
} -returnCodes error -result {trim_bit: parameter "wn" = 2.002 is off the 0.005 um grid}

cleanupTests
