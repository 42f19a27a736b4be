package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rules.tcl]
source [file join $root lib helpers.tcl]
source [file join $root lib differential_pair.tcl]

proc named {parameters} {
    differential_pair::name [differential_pair::check $parameters]
}

test name-from-parameters {two pairs are two cells} -body {
    list [named {}] [named {type nfet_01v8 w 2 fingers 4}]
} -result {pair_plvt_w4_l0p5_f8_abba_d2 pair_n_w2_l0p5_f4_abba_d2}

test row-repeats-pattern {the pattern repeats until each device has its fingers, between dummies} -body {
    differential_pair::row [differential_pair::check {fingers 8 pattern ABBA}]
} -result {D A B B A A B B A D}

test row-without-dummies {no dummies leaves the pattern alone} -body {
    differential_pair::row [differential_pair::check {fingers 4 pattern ABAB dummies 0}]
} -result {A B A B}

test unknown-type {a device outside the four fails} -body {
    differential_pair::check {type nokit_pfet}
} -returnCodes error -match glob -result {differential_pair: parameter "type" is "nokit_pfet", not one of *}

test lvt-length-under-least {a low-threshold pfet just under 0.35 um fails} -body {
    differential_pair::check {type pfet_01v8_lvt l 0.345}
} -returnCodes error -result {differential_pair: parameter "l" = 0.345 is outside 0.35 to 4}

test lvt-length-at-least {a low-threshold pfet of 0.35 um passes} -body {
    dict get [differential_pair::check {type pfet_01v8_lvt l 0.35}] l
} -result 0.35

test narrow-finger {a finger just under 1.4 um, too short for three straps, fails} -body {
    differential_pair::check {w 1.395}
} -returnCodes error -result {differential_pair: parameter "w" = 1.395 is outside 1.4 to 20}

test pattern-letters {a pattern with another letter fails} -body {
    differential_pair::check {pattern ABCA}
} -returnCodes error -result {differential_pair: parameter "pattern" = "ABCA" holds letters other than A and B}

test pattern-unbalanced {a pattern with more A than B fails} -body {
    differential_pair::check {pattern AAB}
} -returnCodes error -result {differential_pair: parameter "pattern" = "AAB" has 2 units of A and 1 of B}

test fingers-not-repeats {fingers that the pattern does not divide fail} -body {
    differential_pair::check {fingers 6 pattern ABBA}
} -returnCodes error -match glob -result {differential_pair: parameter "fingers" = 6 is not a whole number of repeats*}

test too-many-dummies {three dummy fingers a side fail} -body {
    differential_pair::check {dummies 3}
} -returnCodes error -result {differential_pair: parameter "dummies" = 3 is outside 0 to 2}

test garbled-list {a parameter list of odd length fails} -body {
    differential_pair::check {w}
} -returnCodes error -match glob -result {differential_pair: garbled parameter list *}

cleanupTests
