package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench trim_spans.tcl]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# counts of the second review, with the three-bit K3 bank
set second_review {
    CA {cu 50 ct 0 bits 0 step 0}
    CB {cu 117 ct 0 bits 0 step 0}
    K1 {cu 24 ct 0 bits 5 step 1}
    K2 {cu 52 ct 0 bits 6 step 2}
    K3 {cu 2 ct 0 bits 3 step 1}
    K0 {cu 2 ct 3 bits 0 step 0}
}
set corners [trim_spans::cap_corners $models]
foreach corner {typical high low} {
    set ratio($corner) [trim_spans::unit_ratio [dict get $corners $corner] 3.0 1.0]
    set figures($corner) [trim_spans::figures $second_review $ratio($corner)]
}

# The architecture's section Capacitors and trim gives Ct/Cu and the unit values.
test unit-ratio {Ct over Cu at the three cap corners} -body {
    list [near $ratio(typical) 0.133 0.0005] [near $ratio(high) 0.147 0.0005] [near $ratio(low) 0.119 0.0005]
} -result {1 1 1}

test unit-values {the kit's area model gives the tabled unit values} -body {
    set typical [dict get $corners typical]
    set cu [expr {[dict get $typical ca] * (3.0 + [dict get $typical dw] * 1e6) ** 2 * 1e15}]
    set ct [expr {[dict get $typical ca] * (1.0 + [dict get $typical dw] * 1e6) ** 2 * 1e15}]
    list [near $cu 19.845 0.001] [near $ct 2.645 0.0005]
} -result {1 1}

test middle-code {middle codes at the typical corner} -body {
    list [near [dict get $figures(typical) k1k2_middle_pct] 0.0 1.0] \
        [near [dict get $figures(typical) k3_middle_pct] 0.0 3.0]
} -result {1 1}

test lsb-range {bank LSBs span 0.40% to 0.56% over the corners} -body {
    set lsbs {}
    foreach corner {typical high low} {
        lappend lsbs [dict get $figures($corner) k1_lsb_pct] [dict get $figures($corner) k2_lsb_pct]
    }
    set lsbs [lsort -real $lsbs]
    list [near [lindex $lsbs 0] 0.40 0.005] [near [lindex $lsbs end] 0.56 0.005]
} -result {1 1}

test k3-span {K3 bank around its middle code at the low corner, LSB range} -body {
    list [near [dict get $figures(low) k3_low_pct] -19.0 0.5] [near [dict get $figures(low) k3_high_pct] 14.0 0.5] \
        [near [dict get $figures(low) k3_lsb_pct] 4.8 0.05] [near [dict get $figures(high) k3_lsb_pct] 5.7 0.05]
} -result {1 1 1 1}

# The second review rounds 19.36% down to 19.3%.
test k3-reach {three-bit K3 full code against the ideal K3 at the low, typical and high corners} -body {
    list [near [dict get $figures(low) k3_full_vs_ideal_pct] 11.7 0.07] \
        [near [dict get $figures(typical) k3_full_vs_ideal_pct] 15.5 0.07] \
        [near [dict get $figures(high) k3_full_vs_ideal_pct] 19.3 0.07]
} -result {1 1 1}

# The architecture's -6.6% and +6.0% follow f0 as the square root of K2.
# The script finds the peak of the response instead, which also moves
# with K3's share of the denominator, so the two differ by up to 0.25%.
test k2-span {K2 bank alone in f0 at the low corner} -body {
    set r $ratio(low)
    set low_hand [expr {100.0 * (sqrt(52.0 / (52.0 + 64.0 * $r)) - 1.0)}]
    set high_hand [expr {100.0 * (sqrt((52.0 + 126.0 * $r) / (52.0 + 64.0 * $r)) - 1.0)}]
    list [near $low_hand -6.6 0.05] [near $high_hand 6.0 0.05] \
        [near [dict get $figures(low) k2_f0_low_pct] $low_hand 0.25] \
        [near [dict get $figures(low) k2_f0_high_pct] $high_hand 0.25]
} -result {1 1 1 1}

test k1-span {K1 bank at least 6.5% each way at every corner} -body {
    set worst 100.0
    foreach corner {typical high low} {
        set worst [expr {min($worst, -[dict get $figures($corner) k1_low_pct], [dict get $figures($corner) k1_high_pct])}]
    }
    list [expr {$worst >= 6.5}] [near $worst 6.9 0.05]
} -result {1 1}

# The second review's counts break only the K3 reach, which the project
# added when it widened the K3 bank.
test second-review-rules {the second review's counts keep every rule but the K3 reach} -body {
    set failures {}
    foreach corner {typical high low} {
        foreach failure [trim_spans::judge $corner $figures($corner)] {
            lappend failures [lindex [split $failure] 0]
        }
    }
    set failures
} -result {k3_full_vs_ideal_pct k3_full_vs_ideal_pct k3_full_vs_ideal_pct}

# rules just past their limits
set passing {
    k3_full_vs_ideal_pct 25.0 k2_f0_low_pct -6.0 k2_f0_high_pct 6.0 k1_low_pct -6.5 k1_high_pct 6.5
    k1_lsb_pct 0.6 k2_lsb_pct 0.6 k3_low_pct -19.0 k3_high_pct 14.0 k3_lsb_pct 6.0
    k1k2_middle_pct 1.0 k3_middle_pct -3.0
}
test at-limits {figures exactly at each limit pass} -body {
    trim_spans::judge typical $passing
} -result {}

foreach {name value} {
    k3_full_vs_ideal_pct 24.99 k2_f0_low_pct -5.99 k2_f0_high_pct 5.99 k1_low_pct -6.49 k1_high_pct 6.49
    k1_lsb_pct 0.601 k2_lsb_pct 0.601 k3_low_pct -18.99 k3_high_pct 13.99 k3_lsb_pct 6.01
    k1k2_middle_pct 1.01 k3_middle_pct -3.01
} {
    test past-$name "$name just past its limit fails" -body {
        llength [trim_spans::judge typical [dict replace $passing $name $value]]
    } -result 1
}

test middle-only-typical {middle-code rules are not applied at the other corners} -body {
    trim_spans::judge high [dict replace $passing k1k2_middle_pct 2.5]
} -result {}

test missing-figure {a missing figure fails} -body {
    trim_spans::judge low [dict remove $passing k3_lsb_pct]
} -result {{k3_lsb_pct is missing}}

test garbled-figure {a figure that is no number fails} -body {
    trim_spans::judge low [dict replace $passing k1_lsb_pct nan?]
} -result {{k1_lsb_pct is not a number: "nan?"}}

test missing-models {a missing model folder fails} -body {
    trim_spans::cap_corners [file join $root tests cases trim_spans nokit]
} -returnCodes error -match glob -result {trim_spans: no model file *}

test garbled-models {a model file without the cap parameters fails} -body {
    trim_spans::cap_corners [file join $root tests cases trim_spans garbled]
} -returnCodes error -match glob -result {biquad_netlist: no value of sw_cap_mim_ca in *}

# the design's own counts
source [file join $root lib load.tcl]
test design-counts {the counts of lib/cells.tcl keep every rule at the three cap corners} -body {
    lassign [trim_spans::report [trim_spans::design_counts $cells] $models 3.0 1.0] lines failures
    set failures
} -result {}

# Code 0 leaves only the two fixed units, 2/117 of C_B, so it lies equally
# far below the ideal K3 at every cap corner.
test k3-design-span {the design's K3 bank at its full code and at code 0 at the low, typical and high corners} -body {
    set design [trim_spans::design_counts $cells]
    set hand [expr {100.0 * (2.0 / 117.0 / 0.0217 - 1.0)}]
    set result [list [near $hand -21.2 0.05]]
    foreach corner {low typical high} full {49 58 66} below {-19 -21 -23} {
        set found [trim_spans::figures $design $ratio($corner)]
        lappend result [near [dict get $found k3_full_vs_ideal_pct] $full 0.5] \
            [near [dict get $found k3_zero_vs_ideal_pct] $hand 1e-9] \
            [near [dict get $found k3_low_pct] $below 0.3]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test no-design-array {a cell list without the biquad's array fails} -body {
    trim_spans::design_counts {{capacitor_array {groups {CA 4 CB 4}}}}
} -returnCodes error -match glob -result {trim_spans: lib/cells.tcl has no capacitor array*}

cleanupTests
