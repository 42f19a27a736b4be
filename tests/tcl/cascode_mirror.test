package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rules.tcl]
source [file join $root lib helpers.tcl]
source [file join $root lib units.tcl]
source [file join $root lib cascode_mirror.tcl]

proc named {parameters} {
    cascode_mirror::name [cascode_mirror::check $parameters]
}

test name-from-parameters {two mirrors are two cells} -body {
    list [named {ctype nfet_01v8_lvt outputs {{6 3} {6 3}} taps 1}] \
        [named {type pfet_01v8 ctype pfet_01v8 input {2 2} outputs {{8 8}} cl 1}]
} -result {mirror_n_w2_l1_nlvt_w2_l0p5_i1c1_o6c3_6c3_taps_d2 mirror_p_w2_l1_p_w2_l1_i2c2_o8c8_d2}

test branches-one-output {one output branch is named OUT} -body {
    cascode_mirror::branches [cascode_mirror::check {input {2 2} outputs {{4 4}}}]
} -result {IN {2 2} OUT {4 4}}

test branches-numbered {several output branches are numbered from 1} -body {
    cascode_mirror::branches [cascode_mirror::check {outputs {{3 3} {1 1}}}]
} -result {IN {1 1} OUT1 {3 3} OUT2 {1 1}}

test rows-apart {the mirror and cascode rows are interleaved each on its own, between dummies} -body {
    cascode_mirror::rows {IN {1 2} OUT1 {4 2} OUT2 {4 2}} 2
} -result {mirror {{} OUT1 OUT2 OUT1 OUT2 IN OUT2 OUT1 OUT2 OUT1 {}} cascode {{} IN OUT1 OUT2 OUT2 OUT1 IN {}}}

test unknown-type {a low-threshold mirror device fails} -body {
    cascode_mirror::check {type nfet_01v8_lvt}
} -returnCodes error -result {cascode_mirror: parameter "type" is "nfet_01v8_lvt", not nfet_01v8 or pfet_01v8}

test cascode-of-other-polarity {a p cascode on an n mirror fails} -body {
    cascode_mirror::check {type nfet_01v8 ctype pfet_01v8}
} -returnCodes error -result {cascode_mirror: parameter "ctype" is "pfet_01v8", not nfet_01v8 or nfet_01v8_lvt}

test cascode-length-under-least {a cascode just under 0.35 um fails} -body {
    cascode_mirror::check {cl 0.345}
} -returnCodes error -result {cascode_mirror: parameter "cl" = 0.345 is outside 0.35 to 4}

test cascode-length-at-least {a cascode of 0.35 um passes} -body {
    dict get [cascode_mirror::check {cl 0.35}] cl
} -result 0.35

test narrow-finger {a finger just under 1 um fails} -body {
    cascode_mirror::check {w 0.995}
} -returnCodes error -result {cascode_mirror: parameter "w" = 0.995 is outside 1 to 20}

test five-outputs {five output branches fail} -body {
    cascode_mirror::check {outputs {{1 1} {1 1} {1 1} {1 1} {1 1}}}
} -returnCodes error -match glob -result {cascode_mirror: parameter "outputs" = * is not a list of one to four branches}

test branch-not-pair {an output of one number fails} -body {
    cascode_mirror::check {outputs {{2 2} 4}}
} -returnCodes error -result {cascode_mirror: branch "4" of parameter "outputs" is not a pair of mirror and cascode units}

test output-not-whole {an output of half a unit fails} -body {
    cascode_mirror::check {outputs {{2 0.5}}}
} -returnCodes error -result {cascode_mirror: parameter "outputs" is not a whole number: "0.5"}

test garbled-outputs {an output list that is no list fails} -body {
    cascode_mirror::check [list outputs "\{2"]
} -returnCodes error -match glob -result {cascode_mirror: parameter "outputs" = * is not a list of one to four branches}

test input-over-most {an input of 33 units fails} -body {
    cascode_mirror::check {input {33 1}}
} -returnCodes error -result {cascode_mirror: parameter "input" = 33 is outside 1 to 32}

test garbled-list {a parameter list of odd length fails} -body {
    cascode_mirror::check {input}
} -returnCodes error -match glob -result {cascode_mirror: garbled parameter list *}

cleanupTests
