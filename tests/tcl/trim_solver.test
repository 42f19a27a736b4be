package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench trim_solver.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# typical corner counts
set cu 19.85e-15
set ct 2.645e-15
proc weights {list} {
    lmap weight $list {expr {$weight * $::ct}}
}
set banks [dict create \
    CA [expr {50 * $cu}] \
    CB [expr {117 * $cu}] \
    K0 [expr {2 * $cu + 3 * $ct}] \
    K1 [dict create fixed [expr {24 * $cu}] bits [weights {1 2 4 8 16}]] \
    K2 [dict create fixed [expr {52 * $cu}] bits [weights {2 4 8 16 32 64}]] \
    K3 [dict create fixed [expr {2 * $cu}] bits [weights {1 2 4 8}]]]
set untrimmed {K1 16 K2 32 K3 4}
set bank_ratios [trim_solver::ratios $banks $untrimmed]
set jacobian [trim_solver::jacobian $banks $untrimmed]

# fit dicts of a block whose true ratios are RATIOS
proc fits {ratios k1} {
    set fit2 [filter::coefficients $ratios]
    dict set fit2 k1 $k1
    return [list $fit2 {a3 0.0 a4 0.0 b3 0.0 b4 0.0}]
}

proc scipy {residual jacobian codes} {
    close [file tempfile path .problem]
    trim_solver::write_problem $path $residual $jacobian $codes
    set output [exec python3 [file join $::root check trim_scipy.py] $path]
    file delete $path
    if {![regexp -line {^codes = (\d+) (\d+) (\d+)$} $output -> k1 k2 k3]} {
        error "no codes in the scipy output: $output"
    }
    regexp -line {^continuous = (\S+) (\S+) (\S+)$} $output -> x1 x2 x3
    return [dict create codes [dict create K1 $k1 K2 $k2 K3 $k3] continuous [dict create K1 $x1 K2 $x2 K3 $x3]]
}

proc trim {ratios k1} {
    lassign [fits $ratios $k1] fit2 fit4
    set residual [trim_solver::residual $fit2 $fit4]
    set tcl [trim_solver::solve $residual $::jacobian $::untrimmed]
    set python [scipy $residual $::jacobian $::untrimmed]
    puts "tcl [dict get $tcl codes] continuous [dict get $tcl continuous]"
    puts "scipy [dict get $python codes] continuous [dict get $python continuous]"
    return [list $tcl $python]
}

# Hand figures with Ct/Cu = 0.1333. K1 = (24 + 16 x 0.1333) / 50 = 0.5227,
# K2 = (52 + 64 x 0.1333) / 117 = 0.5174, K3 = (2 + 4 x 0.1333) / 117 = 0.02165.
test untrimmed-ratios {K1 K2 and K3 at the untrimmed codes, typical corner} -body {
    dict with bank_ratios {}
    list [near [expr {$K1 * $K2}] 0.27082 0.0027] [near $K3 0.0217 0.00065] \
        [near $K1 0.5227 0.0001] [near $K2 0.5174 0.0001] [near $K3 0.02165 0.00001]
} -result {1 1 1 1 1}

test full-and-empty-bank {K1 from code 0 to code 31 spans 31 Ct over C_A} -body {
    set low [dict get [trim_solver::ratios $banks {K1 0 K2 32 K3 4}] K1]
    set high [dict get [trim_solver::ratios $banks {K1 31 K2 32 K3 4}] K1]
    near [expr {$high - $low}] [expr {31.0 * $ct / (50.0 * $cu)}] 1e-12
} -result 1

test code-past-bound {a K3 code of 16 fails} -body {
    trim_solver::ratios $banks {K1 16 K2 32 K3 16}
} -returnCodes error -result {trim_solver: code K3 = 16 is above 15}

test leading-zero {a code with a leading zero reads as decimal} -body {
    expr {[trim_solver::ratios $banks {K1 016 K2 32 K3 04}] eq $bank_ratios}
} -result 1

test garbled-code {a code with a fraction fails} -body {
    trim_solver::ratios $banks {K1 16 K2 32.5 K3 4}
} -returnCodes error -result {trim_solver: code K2 is not a whole number: "32.5"}

test short-bank {a K2 bank of five bits fails} -body {
    set changed $banks
    trim_solver::ratios [dict set changed K2 bits [weights {2 4 8 16 32}]] $untrimmed
} -returnCodes error -result {trim_solver: K2 has 5 bits, expected 6}

test missing-capacitor {a bank without its fixed part fails} -body {
    set changed $banks
    trim_solver::ratios [dict set changed K3 [dict create bits [weights {1 2 4 8}]]] $untrimmed
} -returnCodes error -result {trim_solver: K3 fixed is missing}

test residual-order {residual entries in the order a0, a1, a2, b1, b2, K1, a3, a4, b3, b4} -body {
    set ideal [filter::coefficients $filter::ideal]
    set fit2 [dict create a0 1.0 a1 [expr {[dict get $ideal a1] + 2.0}] a2 [expr {[dict get $ideal a2] + 3.0}] \
        b1 [expr {[dict get $ideal b1] + 4.0}] b2 [expr {[dict get $ideal b2] + 5.0}] k1 6.5204]
    lmap value [trim_solver::residual $fit2 {a3 7.0 a4 8.0 b3 9.0 b4 10.0}] {expr {round($value * 1e6) / 1e6}}
} -result {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0}

test residual-missing {a fit without the measured K1 fails} -body {
    trim_solver::residual [dict remove [filter::coefficients $filter::ideal] k1] {a3 0 a4 0 b3 0 b4 0}
} -returnCodes error -result {trim_solver: fit coefficient k1 is missing}

test residual-nan {a NaN in the fit fails} -body {
    lassign [fits $filter::ideal 0.5204] fit2 fit4
    trim_solver::residual $fit2 [dict replace $fit4 b3 NaN]
} -returnCodes error -result {trim_solver: fit coefficient b3 is not a finite number: "NaN"}

# central difference, one LSB each way
test jacobian-difference {Jacobian against a central difference of the coefficients} -body {
    set keys {a0 a1 a2 b1 b2}
    set worst 0.0
    set zeros 1
    foreach bank {K1 K2 K3} column {0 1 2} {
        set code [dict get $untrimmed $bank]
        set up [trim_solver::ratios $banks [dict replace $untrimmed $bank [expr {$code + 1}]]]
        set down [trim_solver::ratios $banks [dict replace $untrimmed $bank [expr {$code - 1}]]]
        set up_coefficients [filter::coefficients $up]
        set down_coefficients [filter::coefficients $down]
        set differences {}
        foreach key $keys {
            lappend differences [expr {([dict get $up_coefficients $key] - [dict get $down_coefficients $key]) / 2.0}]
        }
        lappend differences [expr {([dict get $up K1] - [dict get $down K1]) / 2.0}] 0.0 0.0 0.0 0.0
        foreach row $jacobian difference $differences {
            set entry [lindex $row $column]
            if {$difference == 0.0} {
                set zeros [expr {$zeros && $entry == 0.0}]
            } else {
                set worst [expr {max($worst, abs($entry / $difference - 1.0))}]
            }
        }
    }
    puts "jacobian: worst relative difference $worst, condition [trim_solver::condition $jacobian]"
    list [expr {$worst < 1e-3}] $zeros
} -result {1 1}

test condition {condition number of the Jacobian, typical banks at the untrimmed codes} -body {
    set condition [dict get [trim_solver::solve [lrepeat 10 0.0] $jacobian $untrimmed] condition]
    puts "condition number at the typical corner: [format %.3f $condition]"
    expr {$condition >= 1.0 && $condition < Inf}
} -result 1

# The solver takes K1 to 0.5204 by the K1 row and the product to the ideal
# by the b1 row, so K2 ends at 0.5204 from 1.03 times its bank value.
test pure-f0 {K2 3% high moves K2 alone, by the LSBs of the error} -body {
    set k2 [expr {1.03 * [dict get $bank_ratios K2]}]
    lassign [trim [dict replace $bank_ratios K2 $k2] [dict get $bank_ratios K1]] tcl python
    set hand [expr {32 + (0.5204 * 117 * $cu - 1.03 * (52 * $cu + 64 * $ct)) / (2 * $ct)}]
    puts "pure f0: hand K2 code [format %.2f $hand]"
    set codes [dict get $tcl codes]
    list [near [dict get $codes K1] 16 1] [near [dict get $codes K3] 4 1] [near [dict get $codes K2] $hand 1] \
        [expr {[trim_solver::gap $codes [dict get $python codes]] <= 1}]
} -result {1 1 1 1}

# The measured K1 is the true one. The true K2 is then the bank's product
# over it, and both end at 0.5204.
test pure-k1 {K1 measured 2% low raises K1 and lowers K2 at a held product} -body {
    set k1 [expr {0.98 * [dict get $bank_ratios K1]}]
    set k2 [expr {[dict get $bank_ratios K1] * [dict get $bank_ratios K2] / $k1}]
    lassign [trim $bank_ratios $k1] tcl python
    set steps [trim_solver::steps $banks]
    set hand1 [expr {16 + (0.5204 - $k1) / [dict get $steps K1]}]
    set hand2 [expr {32 + (0.5204 - $k2) / [dict get $steps K2]}]
    puts "pure K1: hand codes [format %.2f $hand1] [format %.2f $hand2]"
    set codes [dict get $tcl codes]
    set product [expr {($k1 + ([dict get $codes K1] - 16) * [dict get $steps K1]) * ($k2 + ([dict get $codes K2] - 32) * [dict get $steps K2])}]
    list [expr {[dict get $codes K1] > 16}] [expr {[dict get $codes K2] < 32}] \
        [near [dict get $codes K1] $hand1 1] [near [dict get $codes K2] $hand2 1] [near $product 0.27082 0.0014] \
        [expr {[trim_solver::gap $codes [dict get $python codes]] <= 1}]
} -result {1 1 1 1 1 1}

# K3 at 40% of its bank value needs about 11.4 LSB on top of code 4.
test k3-upper-bound {K3 60% low ends at code 15 in both solvers} -body {
    lassign [trim [dict replace $bank_ratios K3 [expr {0.4 * [dict get $bank_ratios K3]}]] [dict get $bank_ratios K1]] tcl python
    list [dict get $tcl codes K3] [dict get $tcl continuous K3] [dict get $python codes K3]
} -result {15 15.0 15}

# With K3 held at its bound the b1 row moves K2 as well, which a step
# clamped only afterwards missed by 2 LSB (K2 32 against scipy's 30).
test k3-lower-bound {K3 50% high ends at code 0 in both solvers, with K2 within 1 LSB} -body {
    lassign [trim [dict replace $bank_ratios K3 [expr {1.5 * [dict get $bank_ratios K3]}]] [dict get $bank_ratios K1]] tcl python
    list [dict get $tcl codes K3] [dict get $tcl continuous K3] [dict get $python codes K3] \
        [expr {[trim_solver::gap [dict get $tcl codes] [dict get $python codes]] <= 1}]
} -result {0 0.0 0 1}

test gap-orders {largest difference whichever bank holds it, in both orders} -body {
    set base {K1 10 K2 20 K3 5}
    set result {}
    foreach other {{K1 14 K2 21 K3 6} {K1 9 K2 23 K3 5} {K1 10 K2 19 K3 0}} {
        lappend result [trim_solver::gap $base $other] [trim_solver::gap $other $base]
    }
    set result
} -result {4 4 3 3 5 5}

test headroom-ends {a code at either end of any bank leaves no headroom} -body {
    lmap codes {
        {K1 0 K2 32 K3 8} {K1 16 K2 0 K3 8} {K1 16 K2 32 K3 0}
        {K1 31 K2 32 K3 8} {K1 16 K2 63 K3 8} {K1 16 K2 32 K3 15}
    } {trim_solver::headroom $biquad_deck::banks $codes}
} -result {0 0 0 0 0 0}

test headroom-bottom {codes 1 and 2 LSB above the bottom of each bank} -body {
    lmap codes {
        {K1 1 K2 32 K3 8} {K1 2 K2 32 K3 8} {K1 16 K2 1 K3 8}
        {K1 16 K2 2 K3 8} {K1 16 K2 32 K3 1} {K1 16 K2 32 K3 2}
    } {trim_solver::headroom $biquad_deck::banks $codes}
} -result {1 2 1 2 1 2}

test headroom-top {codes 1 and 2 LSB below the top of each bank} -body {
    lmap codes {
        {K1 30 K2 32 K3 8} {K1 29 K2 32 K3 8} {K1 16 K2 62 K3 8}
        {K1 16 K2 61 K3 8} {K1 16 K2 32 K3 14} {K1 16 K2 32 K3 13}
    } {trim_solver::headroom $biquad_deck::banks $codes}
} -result {1 2 1 2 1 2}

test headroom-untrimmed {the untrimmed codes leave 4 LSB, held by K3} -body {
    trim_solver::headroom $biquad_deck::banks $biquad_deck::untrimmed
} -result 4

test headroom-orders {the least distance whichever bank holds it and whichever comes first} -body {
    set result {}
    foreach widths [list $biquad_deck::banks {K3 4 K2 6 K1 5}] {
        foreach codes {{K1 30 K2 32 K3 3} {K1 28 K2 32 K3 1}} {
            lappend result [trim_solver::headroom $widths $codes]
        }
    }
    set result
} -result {1 1 1 1}

test headroom-leading-zero {a code with a leading zero reads as decimal} -body {
    trim_solver::headroom $biquad_deck::banks {K1 030 K2 032 K3 08}
} -result 1

test headroom-missing {a bank without its code fails} -body {
    trim_solver::headroom $biquad_deck::banks {K1 16 K2 32}
} -returnCodes error -result {trim_solver: code K3 is missing}

test headroom-garbled {a code with a trailing letter fails} -body {
    trim_solver::headroom $biquad_deck::banks {K1 1x K2 32 K3 4}
} -returnCodes error -result {trim_solver: code K1 is not a whole number: "1x"}

test headroom-empty {an empty code fails} -body {
    trim_solver::headroom $biquad_deck::banks {K1 16 K2 {} K3 4}
} -returnCodes error -result {trim_solver: code K2 is not a whole number: ""}

test headroom-fraction {a code with a fraction fails} -body {
    trim_solver::headroom $biquad_deck::banks {K1 16 K2 32 K3 2.5}
} -returnCodes error -result {trim_solver: code K3 is not a whole number: "2.5"}

test headroom-negative {a code of -1 fails} -body {
    trim_solver::headroom $biquad_deck::banks {K1 16 K2 32 K3 -1}
} -returnCodes error -result {trim_solver: code K3 = -1 is below 0}

test headroom-past-top {a code one past the top of each bank fails} -body {
    lmap codes {{K1 32 K2 32 K3 4} {K1 16 K2 64 K3 4} {K1 16 K2 32 K3 16}} {
        catch {trim_solver::headroom $biquad_deck::banks $codes} message
        set message
    }
} -result {{trim_solver: code K1 = 32 is above 31} {trim_solver: code K2 = 64 is above 63} {trim_solver: code K3 = 16 is above 15}}

test headroom-unknown-bank {a code for a bank that does not exist fails} -body {
    trim_solver::headroom $biquad_deck::banks {K1 16 K2 32 K3 4 K4 0}
} -returnCodes error -result {trim_solver: code K4 is not one of the banks K1 K2 K3}

test headroom-garbled-bits {a bank width that is not a whole number fails} -body {
    trim_solver::headroom {K1 5 K2 six K3 4} $biquad_deck::untrimmed
} -returnCodes error -result {trim_solver: bank K2 has no whole number of bits: "six"}

test short-residual {a residual of nine entries fails} -body {
    trim_solver::solve [lrepeat 9 0.0] $jacobian $untrimmed
} -returnCodes error -result {trim_solver: the residual has 9 entries, expected 10}

test singular-jacobian {a Jacobian with an empty K2 column fails} -body {
    set flat [lmap row $jacobian {lreplace $row 1 1 0.0}]
    trim_solver::solve [lrepeat 10 0.0] $flat $untrimmed
} -returnCodes error -match glob -result {trim_solver: the Jacobian is singular*}

test nan-jacobian {a NaN in the Jacobian fails} -body {
    trim_solver::solve [lrepeat 10 0.0] [lreplace $jacobian 4 4 {0.0 NaN 0.0}] $untrimmed
} -returnCodes error -result {trim_solver: Jacobian entry b2 K2 is not a finite number: "NaN"}

test problem-file {the problem file holds 14 lines in the documented order} -body {
    close [file tempfile path .problem]
    trim_solver::write_problem $path [lrepeat 10 0.0] $jacobian $untrimmed
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    file delete $path
    list [llength $lines] [lsort -unique [lmap line $lines {lindex $line 0}]] [lrange $lines end-2 end]
} -result {14 {codes jacobian lower residual upper} {{codes 16 32 4} {lower 0 0 0} {upper 31 63 15}}}

cleanupTests
