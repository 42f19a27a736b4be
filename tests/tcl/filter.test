package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. bench filter.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The architecture's section Transfer function gives these figures.
test ideal-coefficients {normalised coefficients of the ideal ratios} -body {
    set c [filter::coefficients $filter::ideal]
    list [near [dict get $c a1] 0.0205540 5e-7] [near [dict get $c a2] -0.0205540 5e-7] \
        [near [dict get $c b1] -1.713697 5e-7] [near [dict get $c b2] 0.978761 5e-7]
} -result {1 1 1 1}

# The paper prints 0.0255398 for the numerator, which does not follow from
# K0. It is printed beside the recomputed figure and never judged.
test paper-numerator {recomputed numerator beside the paper's figure} -body {
    set c [filter::coefficients $filter::ideal]
    puts [format "numerator a1: recomputed %.7f, paper 0.0255398" [dict get $c a1]]
    near [dict get $c a1] [expr {0.021 / 1.0217}] 1e-12
} -result 1

test command-coefficients {the command prints the coefficients of given ratios} -body {
    exec tclsh [file join [file dirname [info script]] .. .. bench filter.tcl] coefficients \
        K0 0.021 K1 0.5204 K2 0.5204 K3 0.0217
} -match regexp -result {^a0 = 0\na1 = 0\.02055397866\d*\na2 = -0\.02055397866\d*\nb1 = -1\.71369662\d*\nb2 = 0\.97876088\d*$}

test command-garbled {the command fails on a ratio that is no number} -body {
    exec tclsh [file join [file dirname [info script]] .. .. bench filter.tcl] coefficients \
        K0 0.021 K1 half K2 0.5204 K3 0.0217
} -returnCodes error -result {filter: ratio K1 is not a number: "half"}

test command-usage {the command fails without its keyword or with an odd list} -body {
    exec tclsh [file join [file dirname [info script]] .. .. bench filter.tcl] K0 0.021
} -returnCodes error -match glob -result {usage: tclsh bench/filter.tcl coefficients*}

test ideal-figures {peak, quality factor, bandwidth and gain of the ideal response} -body {
    set f [filter::figures [filter::coefficients $filter::ideal]]
    list [near [dict get $f f0] 833290 10] [near [dict get $f q] 24.39 0.005] \
        [near [dict get $f bandwidth] 34170 5] [near [dict get $f gain_db] 0.016 0.0005]
} -result {1 1 1 1}

# Hand calculation: f0 = theta fs / 2 pi with cos(theta) = -b1 / (2 sqrt(b2)).
test pole-angle {peak within 0.05% of the pole-angle frequency at Q 24} -body {
    set c [filter::coefficients $filter::ideal]
    set theta [expr {acos(1.713697 / (2.0 * sqrt(0.978761)))}]
    set hand [expr {$theta * 10.0e6 / (2.0 * acos(-1.0))}]
    set f0 [dict get [filter::figures $c] f0]
    list [near $hand 833111 1] [expr {abs($f0 / $hand - 1.0) < 5e-4}]
} -result {1 1}

# Hand calculation: Q = theta / (2 (1 - r)) with r = sqrt(b2).
test pole-radius {quality factor within 1% of the pole-radius figure} -body {
    set c [filter::coefficients $filter::ideal]
    set theta [expr {acos(1.713697 / (2.0 * sqrt(0.978761)))}]
    set hand [expr {$theta / (2.0 * (1.0 - sqrt(0.978761)))}]
    set q [dict get [filter::figures $c] q]
    list [near $hand 24.52 0.01] [expr {abs($q / $hand - 1.0) < 0.01}]
} -result {1 1}

# Hand calculation: |H| at the pole angle from the factored denominator,
# 2 a1 sin(theta / 2) / ((1 - r) |1 - r exp(-2j theta)|).
test pole-gain {peak gain within 0.05 dB of |H| at the pole angle} -body {
    set c [filter::coefficients $filter::ideal]
    set theta [expr {acos(1.713697 / (2.0 * sqrt(0.978761)))}]
    set r [expr {sqrt(0.978761)}]
    set numerator [expr {2.0 * 0.0205540 * sin($theta / 2.0)}]
    set denominator [expr {(1.0 - $r) * sqrt(1.0 - 2.0 * $r * cos(2.0 * $theta) + $r * $r)}]
    set hand [expr {20.0 * log10($numerator / $denominator)}]
    set gain [dict get [filter::figures $c] gain_db]
    list [near $hand 0.016 0.001] [expr {abs($gain - $hand) < 0.05}]
} -result {1 1}

test sense-of-k3 {more damping lowers Q} -body {
    set more [filter::figures [filter::coefficients [dict replace $filter::ideal K3 0.025]]]
    set less [filter::figures [filter::coefficients [dict replace $filter::ideal K3 0.018]]]
    expr {[dict get $more q] < 24.39 && [dict get $less q] > 24.39}
} -result 1

test sense-of-k1k2 {a larger product raises f0} -body {
    set up [filter::figures [filter::coefficients [dict replace $filter::ideal K2 0.55]]]
    expr {[dict get $up f0] > 833290}
} -result 1

test missing-ratio {a missing ratio fails} -body {
    filter::coefficients {K0 0.021 K1 0.5204 K2 0.5204}
} -returnCodes error -result {filter: ratio K3 is missing}

test garbled-ratio {a ratio that is no number fails} -body {
    filter::coefficients {K0 0.021 K1 half K2 0.5204 K3 0.0217}
} -returnCodes error -result {filter: ratio K1 is not a number: "half"}

test real-poles {real poles have no resonance and fail} -body {
    filter::figures [filter::coefficients {K0 0.021 K1 0.5204 K2 0.5204 K3 2.0}]
} -returnCodes error -match glob -result {filter: the poles are not a complex pair*}

cleanupTests
