source [file join [file dirname [info script]] filter.tcl]

namespace eval biquad_deck {
    variable period 100.0e-9
    variable vcm 0.55

    # Phase 1 starts to fall at 48.125 ns of each period, and the samples
    # are read just before. In the middle of the edge the K1 sampling gate
    # is opening, and its charge pulls VOUT down by about 10 mV for a few
    # nanoseconds, which took the measured K1 2.3% low.
    variable sample_offset 48.0e-9

    # The input is held for a whole period and steps in the middle of
    # phase 2, while the K0 bottom plate sits at VCM, so every edge of
    # phase 1 sees a settled input.
    variable input_step 75.0e-9

    variable banks {K1 5 K2 6 K3 4}
    variable untrimmed {K1 16 K2 32 K3 4}
}

proc biquad_deck::sample_time {n} {
    variable period
    variable sample_offset
    return [expr {$n * $period + $sample_offset}]
}

# input as a staircase that x[n] reads at the edge of period n
proc biquad_deck::input_source {samples} {
    variable period
    variable input_step
    set points [list 0 [lindex $samples 0]]
    for {set n 1} {$n < [llength $samples]} {incr n} {
        set edge [expr {($n - 1) * $period + $input_step}]
        lappend points [format %.4e $edge] [lindex $samples [expr {$n - 1}]]
        lappend points [format %.4e [expr {$edge + 1.0e-9}]] [lindex $samples $n]
    }
    return "vin vin 0 pwl([join $points { }])"
}

# two-phase clock with early copies, 0.5 ns edges from 10% to 90%
proc biquad_deck::clocks {vdd} {
    set lines {}
    foreach {phase delay} {1 1.25n 2 51.25n} {
        foreach {suffix width} {"" 46.25n E 45.25n} {
            set name p$phase[string tolower $suffix]
            lappend lines "v$name $name 0 pulse(0 $vdd $delay 0.625n 0.625n $width 100n)"
            lappend lines "v${name}b ${name}b 0 pulse($vdd 0 $delay 0.625n 0.625n $width 100n)"
        }
    }
    return $lines
}

proc biquad_deck::code_sources {codes vdd} {
    variable banks
    set lines {}
    dict for {bank bits} $banks {
        set code [dict get $codes $bank]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            set complement [expr {($code >> $bit) & 1 ? 0 : $vdd}]
            set node [string tolower $bank]t$bit
            lappend lines "v$node $node 0 dc $level" "v${node}b ${node}b 0 dc $complement"
        }
    }
    return $lines
}

# every node that .ic sets, as the deck names it
proc biquad_deck::start_nodes {} {
    variable banks
    set nodes {vout vlp xdut.vga xdut.vgb xdut.ta xdut.tb}
    foreach branch {k0 k1 k2 k3} {
        lappend nodes xdut.bottom_$branch
    }
    dict for {bank bits} $banks {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend nodes xdut.bottom_[string tolower $bank]_$bit
        }
    }
    return $nodes
}

# The virtual grounds have no DC path, so the operating point is taken
# with every charge node held at VCM and then released, without uic.
proc biquad_deck::write {path header netlist vdd ibias codes samples options} {
    variable vcm
    set ports {vdd 0 vcm ibias vin vout vlp p1 p1b p1e p1eb p2 p2b p2e p2eb}
    foreach suffix {{} b} {
        dict for {bank bits} $biquad_deck::banks {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend ports [string tolower $bank]t$bit$suffix
            }
        }
    }
    set lines [list "calibrate bench of the biquad" ".include $header" ".include $netlist"]
    lappend lines "vdd vdd 0 $vdd" "vcm vcm 0 $vcm" "iref vdd ibias $ibias"
    lappend lines {*}[biquad_deck::clocks $vdd]
    lappend lines {*}[biquad_deck::code_sources $codes $vdd]
    lappend lines [biquad_deck::input_source $samples]
    lappend lines "xdut [join $ports] sc_biquad"
    lappend lines "cout vout 0 0.25p" "clp vlp 0 0.25p"
    lappend lines ".ic [join [lmap node [biquad_deck::start_nodes] {string cat "v($node)=$vcm"}] { }]"
    lappend lines ".options $options"
    lappend lines .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
