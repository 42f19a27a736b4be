package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases loss_study]
source [file join $root bench loss_study.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# kept capacitor names of the case netlist
proc kept {text} {
    lmap line [split $text \n] {
        if {![regexp {^(C\S+)} $line -> name]} continue
        set name
    }
}

set loss_study::extraction [file join $cases whole.spice]

test kinds-both-orders {each kind, with its two nets in either order} -body {
    set result {}
    foreach {first second} {tb VSS ta tb vgb ta vga tb vga vgb vga ta ta bottom_k1_2 tb bottom_k1
            VOUT VLP bottom_k2 bottom_k3_1 P1 bottom_k0 xota_a.tail VLP K1T0 bottom_k1} {
        set forward [loss_study::detail $first $second]
        if {$forward ne [loss_study::detail $second $first]} {
            lappend result "$first $second differs"
        }
        lappend result $forward
    }
    set result
} -result [list static.top across.switched across.switched across.switched across.direct within own \
    top_driven driven.outputs driven.bottoms driven.clock inner static.driven]

test flat-keeps-kinds {only the kept kinds stay, and the devices always} -body {
    set text [loss_study::flat {across own}]
    list [regexp -line {^X0 } $text] [regexp -line {^X1 } $text] [kept $text]
} -result {1 1 {C1 C2 C3 C4 C6}}

test flat-drops-details {a dropped detail leaves its kind's other capacitors} -body {
    kept [loss_study::flat {across} {across.switched}]
} -result {C4}

test flat-grounds {a grounded capacitor goes to VSS from each end with its value} -body {
    set text [loss_study::flat {across} {} {across.direct}]
    list [regexp -line {^C4_first vga VSS 7f$} $text] [regexp -line {^C4_second vgb VSS 7f$} $text] \
        [regexp -line {^C4 } $text]
} -result {1 1 0}

test flat-no-extraction {a missing extraction fails} -body {
    set saved $loss_study::extraction
    set loss_study::extraction [file join $cases none.spice]
    catch {loss_study::flat {static}} message
    set loss_study::extraction $saved
    set message
} -match glob -result {biquad_netlist: no file */none.spice}

test farads {suffixes and plain values} -body {
    list [near [loss_study::farads 5f] 5e-15 1e-24] [near [loss_study::farads 0.10188p] 1.0188e-13 1e-22] \
        [loss_study::farads 0]
} -result {1 1 0.0}

test farads-garbled {a value that is not a capacitance fails} -body {
    loss_study::farads 2x
} -returnCodes error -result {loss_study: not a capacitance: "2x"}

test switched-coupling {the three pairs are summed, each from its own lines} -body {
    set found [loss_study::switched_coupling [file join $cases whole.spice]]
    lmap key {ta_tb ta_vgb tb_vga} {format %.1f [expr {[dict get $found $key] * 1e15}]}
} -result {2.0 3.0 5.0}

test switched-coupling-garbled {a garbled capacitor value fails} -body {
    loss_study::switched_coupling [file join $cases garbled.spice]
} -returnCodes error -result {loss_study: not a capacitance: "2x"}

test figures {the bench's figures are read by name} -body {
    set found [loss_study::figures [file join $cases full_bench.txt]]
    list [dict get $found q_raw_pct] [dict get $found k3_code]
} -result {-10.2 2}

test figures-missing {a log without every figure fails} -body {
    loss_study::figures [file join $cases short_bench.txt]
} -returnCodes error -match glob -result {loss_study: */short_bench.txt gives no gain_raw_db}

test figures-no-log {a run without a log fails} -body {
    loss_study::figures [file join $cases none.txt]
} -returnCodes error -match glob -result {biquad_netlist: no file */none.txt}

# Without coupling the loop is the ideal one, whose denominator is the
# paper's 1 - 1.713697 z^-1 + 0.978761 z^-2.
test denominator-ideal {no coupling gives the ideal denominator} -body {
    set found [loss_study::denominator $filter::ideal 0.01 0.03 0.0 0.0]
    list [near [dict get $found b1] -1.713697 2e-4] [near [dict get $found b2] 0.978761 2e-6]
} -result {1 1}

# With K1 = K2 = 0.5, K3 = 0, a = 0.1, b = 0, cA = 0 and cB = 1 the loop is
# y[n+1] = y[n] + 0.1 y[n] - 0.5 V1[n] and V1[n] = V1[n-1] + 0.5 y[n], so
# a11 = 1.1 - 0.25 = 0.85, a12 = -0.5, a21 = 0.5, a22 = 1.
test denominator-worked {one coupling term against the matrix worked out from the loop} -body {
    set found [loss_study::denominator {K0 0.02 K1 0.5 K2 0.5 K3 0.0} 0.1 0.0 0.0 1.0]
    list [near [dict get $found b1] -1.85 1e-12] [near [dict get $found b2] 1.1 1e-12]
} -result {1 1}

# A residual difference that falls as y grows, added to integrator B, damps
# the loop like a larger K3 and lowers Q, and one that rises with y raises it.
test q-sign {the coupling lowers Q for a positive a and raises it for a negative one} -body {
    set ideal [loss_study::q_of $filter::ideal [loss_study::denominator $filter::ideal 0.0 0.0 0.0 0.0]]
    set lower [loss_study::q_of $filter::ideal [loss_study::denominator $filter::ideal -0.01 0.0 0.0 0.1]]
    set higher [loss_study::q_of $filter::ideal [loss_study::denominator $filter::ideal 0.01 0.0 0.0 0.1]]
    list [expr {$lower < $ideal}] [expr {$higher > $ideal}]
} -result {1 1}

test regress-exact {a noiseless residual gives back its coefficients} -body {
    set y {}; set v {}; set x {}; set d {}
    for {set n 0} {$n < 12} {incr n} {
        set yn [expr {sin(0.7 * $n)}]
        set vn [expr {cos(0.3 * $n)}]
        set xn [expr {$n % 3 - 1.0}]
        lappend y $yn; lappend v $vn; lappend x $xn
        lappend d [expr {0.02 * $yn - 0.05 * $vn + 0.001 * $xn + 0.0003}]
    }
    lassign [loss_study::regress $d $y $v $x] a b
    list [near $a 0.02 1e-9] [near $b -0.05 1e-9]
} -result {1 1}

test regress-too-few {fewer than eight periods fail} -body {
    loss_study::regress {1 2 3} {1 2 3} {1 2 3} {1 2 3}
} -returnCodes error -result {loss_study: 3 periods are too few to fit the residuals}

test leak-exact {a noiseless integrator gives back its gain and leak} -body {
    set y {}
    set v 0.01
    for {set n 0} {$n < 12} {incr n} {
        set yn [expr {0.02 * sin(0.6 * $n)}]
        lappend y $yn
        lappend v [expr {[lindex $v end] * (1.0 - 0.009) + 0.52 * $yn + 0.0001}]
    }
    lassign [loss_study::leak $y [lrange $v 0 end-1]] k1 leak
    list [near $k1 0.52 1e-9] [near $leak 0.009 1e-9]
} -result {1 1}

test leak-too-few {fewer than eight periods fail} -body {
    loss_study::leak {1 2 3} {1 2 3}
} -returnCodes error -result {loss_study: 2 periods are too few to fit the leak}

test top-a {every capacitor of TA but the one to VGA is summed} -body {
    format %.1f [expr {[loss_study::top_a [file join $cases whole.spice]] * 1e15}]
} -result 9.0

# A table of finished runs must leave their netlists as they were run.
test table-writes-nothing {printing the table writes the table alone} -body {
    set saved $loss_study::folder
    set loss_study::folder [makeDirectory loss_study_runs]
    catch {loss_study::run 1 tt devices 0}
    set written [lmap path [glob -nocomplain -directory $loss_study::folder *] {file tail $path}]
    set loss_study::folder $saved
    set written
} -result {table.md}

cleanupTests
