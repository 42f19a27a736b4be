package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench biquad_netlist.tcl]
source [file join $root bench biquad_deck.tcl]
set cases [file join $root tests cases calibrate]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc header {corner} {
    set path [makeFile ".include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_cap_$corner.spice" header_$corner.spice]
    return $path
}

# The kit's notes give a 3 um unit as 19.85 fF typical and 23.48 fF high,
# and a 1 um unit as 2.645 fF and 3.457 fF.
test model-corners {area capacitance and width offset of the typical and high corners} -body {
    set typical [biquad_netlist::model [header nom]]
    set high [biquad_netlist::model [header high]]
    list [near [expr {[dict get $typical ca] * 3.15 * 3.15}] 19.845e-15 1e-9] \
        [near [expr {[dict get $high ca] * (3.0 + [dict get $high dw] * 1e6) ** 2}] 23.48e-15 1e-3] \
        [near [expr {[dict get $high ca] * (1.0 + [dict get $high dw] * 1e6) ** 2}] 3.457e-15 1e-3]
} -result {1 1 1}

test model-missing {a header that loads no MIM parameters fails} -body {
    biquad_netlist::model [file join $cases header_none.spice]
} -returnCodes error -match glob -result {biquad_netlist: * loads no MIM parameters}

# hand figures: Cu 19.845 fF and Ct 2.645 fF at the typical corner
test banks-hand {branch and bit capacitances through a subcircuit, m and mult} -body {
    set banks [biquad_netlist::banks [biquad_netlist::mims [file join $cases two_level.spice] sc_biquad] [biquad_netlist::model [header nom]]]
    list [near [dict get $banks CA] [expr {2 * 19.845e-15}] 1e-9] \
        [near [dict get $banks CB] [expr {3 * 19.845e-15}] 1e-9] \
        [near [dict get $banks K0] 2.645e-15 1e-9] \
        [near [dict get $banks K1 fixed] 19.845e-15 1e-9] \
        [llength [dict get $banks K2 bits]] \
        [near [lindex [dict get $banks K3 bits] 0] 2.645e-15 1e-9]
} -result {1 1 1 1 6 1}

test banks-biquad {the biquad's schematic at the typical corner} -body {
    set banks [biquad_netlist::banks [biquad_netlist::mims [file join $root blocks sc_biquad sc_biquad.spice] sc_biquad] [biquad_netlist::model [header nom]]]
    list [near [dict get $banks CB] [expr {117 * 19.845e-15}] 1e-9] \
        [near [dict get $banks K0] [expr {2 * 19.845e-15 + 3 * 2.645e-15}] 1e-9] \
        [near [lindex [dict get $banks K2 bits] 5] [expr {64 * 2.645e-15}] 1e-9] \
        [near [lindex [dict get $banks K1 bits] 4] [expr {16 * 2.645e-15}] 1e-9]
} -result {1 1 1 1}

test banks-missing-bit {a bank bit without a capacitor fails} -body {
    biquad_netlist::banks [biquad_netlist::mims [file join $cases missing_bit.spice] sc_biquad] [biquad_netlist::model [header nom]]
} -returnCodes error -result {biquad_netlist: the netlist has no capacitor of K3 bit 3}

# The fault k3_open joins the K3 top plates to VCM, and the bench must still
# read the bank so that the simulation shows the fault.
test banks-top-moved {capacitors count in their branch by the bottom net} -body {
    set banks [biquad_netlist::banks [biquad_netlist::mims [file join $cases k3_top_vcm.spice] sc_biquad] [biquad_netlist::model [header nom]]]
    list [near [dict get $banks K3 fixed] 19.845e-15 1e-9] \
        [near [lindex [dict get $banks K3 bits] 3] 2.645e-15 1e-9] \
        [llength [dict get $banks K3 bits]]
} -result {1 1 4}

test banks-foreign {a MIM on no branch fails} -body {
    biquad_netlist::banks [biquad_netlist::mims [file join $cases foreign.spice] sc_biquad] [biquad_netlist::model [header nom]]
} -returnCodes error -result {biquad_netlist: a MIM from tb to stray belongs to no branch}

test banks-no-mim {a netlist without a MIM fails} -body {
    biquad_netlist::banks [biquad_netlist::mims [file join $cases no_mim.spice] sc_biquad] [biquad_netlist::model [header nom]]
} -returnCodes error -result {biquad_netlist: the netlist has no capacitor of CA}

test mim-no-width {a MIM without a width fails} -body {
    biquad_netlist::mims [file join $cases no_width.spice] sc_biquad
} -returnCodes error -result {biquad_netlist: xk0 has no number for w}

test netlist-missing {a missing netlist fails} -body {
    biquad_netlist::mims [file join $cases absent.spice] sc_biquad
} -returnCodes error -match glob -result {biquad_netlist: no netlist *absent.spice}

test start-nodes-present {every .ic node of the deck is a net of the biquad} -body {
    biquad_netlist::require_nodes [biquad_netlist::nets [file join $root blocks sc_biquad sc_biquad.spice] sc_biquad] [biquad_deck::start_nodes]
    llength [biquad_deck::start_nodes]
} -result 25

test start-nodes-missing {an .ic node that the netlist lacks fails} -body {
    biquad_netlist::require_nodes [biquad_netlist::nets [file join $cases two_level.spice] sc_biquad] {vout xdut.vga xdut.tail}
} -returnCodes error -result {biquad_netlist: the netlist has no net for xdut.tail}

# The input must be settled at every falling edge of phase 1, so it steps
# only while phase 2 is high. The samples lie after early phase 1 has
# fallen and before phase 1 starts to.
test input-steps-in-phase-2 {input steps inside phase 2, samples just before the phase-1 edge} -body {
    set source [biquad_deck::input_source {0.55 0.6 0.5 0.55}]
    regexp {pwl\((.*)\)} $source -> points
    set inside 1
    foreach {time value} [lrange $points 2 end] {
        set offset [expr {fmod($time, 100e-9)}]
        if {$offset < 51.875e-9 || $offset > 98.125e-9} {
            set inside 0
        }
    }
    set edge [expr {fmod([biquad_deck::sample_time 3], 100e-9)}]
    list $inside [expr {$edge > 47.75e-9 && $edge < 48.125e-9}]
} -result {1 1}

test clocks-non-overlap {phase 2 rises 2.5 ns after phase 1 has fallen, early phases 1 ns sooner} -body {
    set lines [biquad_deck::clocks 1.8]
    set p1 [lsearch -inline $lines {vp1 *}]
    set p1e [lsearch -inline $lines {vp1e *}]
    set p2 [lsearch -inline $lines {vp2 *}]
    regexp {pulse\(0 1.8 (\S+)n (\S+)n (\S+)n (\S+)n} $p1 -> d1 r1 f1 w1
    regexp {pulse\(0 1.8 (\S+)n \S+n \S+n (\S+)n} $p1e -> de we
    regexp {pulse\(0 1.8 (\S+)n} $p2 -> d2
    list [expr {$d2 - ($d1 + $r1 + $w1 + $f1)}] [expr {($d1 + $r1 + $w1) - ($de + $r1 + $we)}] [llength $lines]
} -result {2.5 1.0 8}

cleanupTests
