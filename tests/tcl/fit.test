package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases fit]
source [file join $root bench fit.tcl]
source [file join $cases sequences.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fit_of {samples {first 4}} {
    fit::order2 [dict get $samples x] [dict get $samples y] [dict get $samples v] $first
}

proc q_shift {coefficients} {
    set ideal [dict get [filter::figures [filter::coefficients $filter::ideal]] q]
    expr {[dict get [filter::figures $coefficients] q] / $ideal - 1.0}
}

# error on every VOUT and VLP sample, fixed seeds
proc noisy {samples rms} {
    set count [llength [dict get $samples x]]
    dict set samples y [sequences::add [dict get $samples y] [sequences::gaussian 12345 $count $rms]]
    dict set samples v [sequences::add [dict get $samples v] [sequences::gaussian 67890 $count $rms]]
    return $samples
}

# one-pole lag on both outputs
proc third_pole {samples pole} {
    foreach name {y v} {
        set state 0.0
        dict set samples $name [lmap value [dict get $samples $name] {
            set state [expr {$pole * $state + (1.0 - $pole) * ($value - $fit::ground)}]
            expr {$state + $fit::ground}
        }]
    }
    return $samples
}

set ideal [filter::coefficients $filter::ideal]
set samples [sequences::ideal]

test order2-ideal {the order-2 fit returns the ideal coefficients, K1 and the offsets} -body {
    set fit [fit_of $samples]
    list [near [dict get $fit a1] [dict get $ideal a1] 1e-6] [near [dict get $fit a2] [dict get $ideal a2] 1e-6] \
        [near [dict get $fit b1] [dict get $ideal b1] 1e-6] [near [dict get $fit b2] [dict get $ideal b2] 1e-6] \
        [near [dict get $fit k1] 0.5204 1e-6] [near [dict get $fit a0] 0.0 1e-6] [near [dict get $fit c0] 0.0 1e-6] \
        [near [dict get $fit out_offset] 0.002 1e-6] [near [dict get $fit lp_offset] -0.003 1e-6] [dict get $fit rows]
} -result {1 1 1 1 1 1 1 1 1 72}

test output-shift {a common shift of both outputs moves only the offsets} -body {
    set fit [fit_of $samples]
    set shifted [fit_of [dict create x [dict get $samples x] \
        y [lmap value [dict get $samples y] {expr {$value + 0.05}}] \
        v [lmap value [dict get $samples v] {expr {$value + 0.05}}]]]
    set same [lmap key {b1 b2 a0 a1 a2 c0 c1 c2} {near [dict get $shifted $key] [dict get $fit $key] 1e-12}]
    list {*}$same [near [dict get $shifted out_offset] 0.052 1e-9] [near [dict get $shifted lp_offset] 0.047 1e-9]
} -result {1 1 1 1 1 1 1 1 1 1}

test order2-ratio {the order-2 ratio on the ideal sequence is well above the limit} -body {
    set ratio [dict get [fit_of $samples] ratio]
    puts "order-2 singular-value ratio, ideal sequence: [format %.4g $ratio]"
    list [expr {$ratio > 1e-9}] [expr {[fit::require_ratio [fit_of $samples] order-2] == $ratio}]
} -result {1 1}

# Twenty seed pairs give the spread of the Q error for one size of sample
# error. Single seeds at 10 uV landed on both sides of 0.5%.
proc q_spread {rms} {
    set shifts {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        set count [llength [dict get $::samples x]]
        set noisy $::samples
        dict set noisy y [sequences::add [dict get $noisy y] [sequences::gaussian [expr {1000 + $seed}] $count $rms]]
        dict set noisy v [sequences::add [dict get $noisy v] [sequences::gaussian [expr {2000 + $seed}] $count $rms]]
        lappend shifts [expr {100.0 * [q_shift [fit_of $noisy]]}]
    }
    set squares [tcl::mathop::+ {*}[lmap shift $shifts {expr {$shift * $shift}}]]
    set rms_shift [expr {sqrt($squares / [llength $shifts])}]
    set worst [tcl::mathfunc::max {*}[lmap shift $shifts {expr {abs($shift)}}]]
    puts [format "Q error at %.0f uV rms sample error, 20 seeds: %.3f%% rms, %.3f%% worst" [expr {$rms * 1e6}] $rms_shift $worst]
    return $rms_shift
}

test order2-noise-3uv {3 uV rms of sample error moves Q by less than 0.5% rms} -body {
    expr {[q_spread 3.0e-6] < 0.5}
} -result 1

test order2-noise-10uv {10 uV rms of sample error moves Q by less than 0.5% rms} -body {
    expr {[q_spread 10.0e-6] < 0.5}
} -result 1

test order4-ridge {the order-4 fit with the default ridge returns the ideal denominator and no excess} -body {
    set fit [fit::order4 [dict get $samples x] [dict get $samples y] [dict get $samples v] 4]
    puts "order-4 singular-value ratio, ridge $fit::ridge: [format %.4g [dict get $fit ratio]]"
    set excess [lmap key {a3 a4 b3 b4 c3 c4} {expr {abs([dict get $fit $key]) < 1e-4}}]
    list [near [dict get $fit b1] [dict get $ideal b1] 1e-4] [near [dict get $fit b2] [dict get $ideal b2] 1e-4] \
        {*}$excess [expr {[dict get $fit ratio] > 1e-9}]
} -result {1 1 1 1 1 1 1 1 1}

test order4-plain {without the ridge the order-4 fit is singular and refused} -body {
    set fit [fit::order4 [dict get $samples x] [dict get $samples y] [dict get $samples v] 4 0.0]
    puts "order-4 singular-value ratio, no ridge: [format %.4g [dict get $fit ratio]]"
    list [expr {[dict get $fit ratio] < 1e-9}] [catch {fit::require_ratio $fit order-4} message] $message
} -match glob -result {1 1 {fit: the order-4 fit is singular, singular-value ratio * under 1e-09}}

test order4-noise {the default ridge holds the common factor under 10 uV of sample error, a weak one does not} -body {
    set noisy [noisy $samples 10.0e-6]
    set held [fit::order4 [dict get $noisy x] [dict get $noisy y] [dict get $noisy v] 4]
    set weak [fit::order4 [dict get $noisy x] [dict get $noisy y] [dict get $noisy v] 4 1e-6]
    set excess [tcl::mathfunc::max {*}[lmap key {a3 a4 b3 b4 c3 c4} {expr {abs([dict get $held $key])}}]]
    list [expr {$excess < 1e-3}] [near [dict get $held b1] [dict get $ideal b1] 2e-3] \
        [expr {abs([dict get $weak b1] - [dict get $ideal b1]) > 0.1}]
} -result {1 1 1}

test order4-third-pole {the default ridge keeps a3 and c3 of a third pole at 0.1 within 10%} -body {
    set lagged [third_pole $samples 0.1]
    set held [fit::order4 [dict get $lagged x] [dict get $lagged y] [dict get $lagged v] 4]
    set weak [fit::order4 [dict get $lagged x] [dict get $lagged y] [dict get $lagged v] 4 1e-6]
    lmap key {a3 c3} {expr {abs([dict get $held $key] / [dict get $weak $key] - 1.0) < 0.1}}
} -result {1 1}

# VOUT and VLP one sample earlier against the input
test swapped-edge {samples read one edge later change the numerator and keep the denominator} -body {
    set last [expr {[llength [dict get $samples x]] - 2}]
    set shifted [dict create x [lrange [dict get $samples x] 0 $last] \
        y [lrange [dict get $samples y] 1 end] v [lrange [dict get $samples v] 1 end]]
    set fit [fit_of $shifted]
    set a1 [dict get $ideal a1]
    puts "numerator, edge swapped: [lmap key {a0 a1 a2} {format "$key %.6f" [dict get $fit $key]}]"
    puts "numerator, ideal: [lmap key {a0 a1 a2} {format "$key %.6f" [dict get $ideal $key]}]"
    list [expr {abs([dict get $fit a0]) > 0.5 * $a1}] \
        [expr {abs([dict get $fit a1] + [dict get $fit a2]) > 0.5 * $a1}] \
        [near [dict get $fit b1] [dict get $ideal b1] 1e-6] [near [dict get $fit b2] [dict get $ideal b2] 1e-6]
} -result {1 1 1 1}

# VOUT and VLP of the same transient read just before the phase-2 edge,
# against the input of the phase-1 edge, at tt on the schematic.
test swapped-edge-ngspice {ngspice samples read at the phase-2 edge change the numerator} -body {
    set calibrate [file join $root tests cases calibrate]
    set right [fit::read_samples [file join $calibrate samples_tt.csv]]
    set wrong [fit::read_samples [file join $calibrate samples_tt_phase2.csv]]
    set good [fit_of $right]
    set swapped [fit_of $wrong]
    foreach {name fit} [list phase-1 $good phase-2 $swapped] {
        puts "numerator, ngspice, $name edge: [lmap key {a0 a1 a2} {format "$key %.6f" [dict get $fit $key]}]"
    }
    set a1 [dict get $good a1]
    list [expr {abs([dict get $good a0]) < 0.05 * $a1}] [expr {abs([dict get $good a1] + [dict get $good a2]) < 0.05 * $a1}] \
        [expr {abs([dict get $swapped a0]) > 0.5 * $a1}] [expr {abs([dict get $swapped a1] + [dict get $swapped a2]) > 0.5 * $a1}] \
        [near [dict get $swapped b1] [dict get $good b1] 1e-3]
} -result {1 1 1 1 1}

test ratio-limit {a ratio just under the limit fails, one at the limit passes} -body {
    list [catch {fit::require_ratio {ratio 0.99e-9} order-2} message] $message \
        [fit::require_ratio {ratio 1.0e-9} order-2]
} -result {1 {fit: the order-2 fit is singular, singular-value ratio 9.9e-10 under 1e-09} 1.0e-9}

test ratio-missing {a fit without a ratio fails} -body {
    fit::require_ratio {b1 -1.7} order-4
} -returnCodes error -result {fit: the order-4 fit has no singular-value ratio}

test unequal-lengths {sequences of unequal length fail} -body {
    fit::order2 [dict get $samples x] [lrange [dict get $samples y] 1 end] [dict get $samples v] 4
} -returnCodes error -result {fit: the input has 40 samples, VOUT 39 and VLP 40}

test first-too-early {a first sample under the order fails} -body {
    fit_of $samples 1
} -returnCodes error -result {fit: the order-2 fit starts at sample 1, it needs at least 2 before}

test too-few-equations {14 equations for 16 unknowns fail, 16 pass} -body {
    lassign [lmap key {x y v} {lrange [dict get $samples $key] 0 19}] x y v
    list [catch {fit::order4 $x $y $v 13} message] $message [dict get [fit::order4 $x $y $v 12] rows]
} -result {1 {fit: the order-4 fit has 14 equations from sample 13 on, fewer than its 16 unknowns} 16}

test still-input {an input that never leaves the ground fails} -body {
    fit::order2 [lrepeat 40 0.55] [dict get $samples y] [dict get $samples v] 4
} -returnCodes error -result {fit: the column of a0 is all zero}

test simulate-impulse {impulse response from rest against a hand calculation} -body {
    set output [fit::simulate {a0 0.5 a1 0.25 a2 0.0 b1 -0.5 b2 0.25 constant 0.0} {1.55 0.55 0.55 0.55}]
    lmap value $output expected {0.5 0.5 0.125 -0.0625} {near [expr {$value - 0.55}] $expected 1e-12}
} -result {1 1 1 1}

test simulate-missing {a missing coefficient fails} -body {
    fit::simulate {a0 0.0 a1 0.02 b1 -1.7 b2 0.98} {0.55 0.6}
} -returnCodes error -result {fit: coefficient a2 is missing}

test burst-shape {8 periods of rest, 16 of sine from phase 0 at 0.15 V peak, 16 of rest} -body {
    set x [fit::burst]
    set f0 [dict get [filter::figures $ideal] f0]
    set second [expr {0.55 + 0.15 * sin(2.0 * acos(-1.0) * $f0 / 10.0e6)}]
    set rest [concat [lrange $x 0 7] [lrange $x 24 end]]
    list [llength $x] [lsort -unique $rest] [lindex $x 8] [near [lindex $x 9] $second 1e-12] \
        [near [tcl::mathfunc::max {*}$x] 0.7 1e-4]
} -result {40 0.55 0.55 1 1}

test read-synthetic {the synthetic samples read into four lists of 40} -body {
    set read [fit::read_samples [file join $cases samples_synthetic.csv]]
    list [lsort [dict keys $read]] [lmap key {period x y v} {llength [dict get $read $key]}] \
        [lrange [dict get $read period] 0 2] [lindex [dict get $read x] 9]
} -result {{period v x y} {40 40 40 40} {0 1 2} 0.6249968284}

test read-missing {a missing samples file fails} -body {
    fit::read_samples [file join $cases absent.csv]
} -returnCodes error -match glob -result {fit: no samples file */absent.csv}

test read-nan {a nan sample fails} -body {
    fit::read_samples [file join $cases nan.csv]
} -returnCodes error -match glob -result {fit: */nan.csv line 4: vout is not finite: "nan"}

test read-inf {an infinite sample fails} -body {
    fit::read_samples [file join $cases inf.csv]
} -returnCodes error -match glob -result {fit: */inf.csv line 4: vout is not finite: "-inf"}

test read-garbled {a field that is no number fails} -body {
    fit::read_samples [file join $cases garbled.csv]
} -returnCodes error -match glob -result {fit: */garbled.csv line 3: vout is not a number: "0.55O1"}

test read-fields {a line with three fields fails} -body {
    fit::read_samples [file join $cases fields.csv]
} -returnCodes error -match glob -result {fit: */fields.csv line 3: 3 fields, expected 4}

test read-header {a wrong header fails} -body {
    fit::read_samples [file join $cases header.csv]
} -returnCodes error -match glob -result {fit: */header.csv line 1: header "period,vin,vlp,vout", expected "period,vin,vout,vlp"}

test read-no-header {a file without a header fails} -body {
    fit::read_samples [file join $cases no_header.csv]
} -returnCodes error -match glob -result {fit: */no_header.csv line 1: header "0,0.55,0.55,0.55", expected "period,vin,vout,vlp"}

test read-gap {a skipped period fails} -body {
    fit::read_samples [file join $cases gap.csv]
} -returnCodes error -match glob -result {fit: */gap.csv line 4: period 3, expected 2}

test read-short {fewer periods than the stimulus fail} -body {
    fit::read_samples [file join $cases short.csv]
} -returnCodes error -match glob -result {fit: */short.csv has 39 periods, the fit needs 40}

cleanupTests
