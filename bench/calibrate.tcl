set bench [file dirname [file normalize [info script]]]
source [file join $bench fit.tcl]
source [file join $bench trim_solver.tcl]
source [file join $bench biquad_deck.tcl]
source [file join $bench biquad_netlist.tcl]
source [file join $bench ngspice.tcl]

namespace eval calibrate {
    variable root [file dirname $::bench]

    # Against a run at reltol 1e-5 and a 0.1 ns step, these settings moved
    # Q by 0.17% and the measured K1 by 0.04% on the schematic at tt. At
    # the default chgtol the charge on each integrating capacitor is held
    # only to 10 fC a step, and Q moved by 2.4%.
    variable options "method=gear reltol=1e-4 chgtol=1e-16"
    variable step 0.1n
    variable max_step 0.5n

    variable simulator ngspice
    variable marker @@calibrate_done
    variable sequence 0
}

proc calibrate::environment {} {
    set result [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR vdd SIGNOFF_VDD ibias SIGNOFF_IBIAS} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "calibrate: $name is not set"
        }
        dict set result $key $::env($name)
    }
    foreach key {vdd ibias} {
        if {![string is double -strict [dict get $result $key]]} {
            error "calibrate: $key is not a number: \"[dict get $result $key]\""
        }
    }
    return $result
}

# one ngspice process in pipe mode
proc calibrate::start {deck} {
    set ::env(OMP_NUM_THREADS) 1
    set channel [open "|$calibrate::simulator -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    calibrate::refuse_failures [calibrate::send $channel {"set num_threads=1"}] "loading $deck"
    return $channel
}

proc calibrate::refuse_failures {output what} {
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {^Error}} {
        if {[regexp -line -nocase "^.*(?:$pattern).*$" $output line]} {
            error "calibrate: $what failed: $line"
        }
    }
}

proc calibrate::send {channel commands} {
    variable marker
    variable sequence
    set done "$marker [incr sequence]"
    set output {}
    if {[catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $done"
    } message]} {
        error "calibrate: ngspice ended before answering: $message"
    }
    while {[gets $channel line] >= 0} {
        if {$line eq $done} {
            return [join $output \n]
        }
        lappend output $line
    }
    error "calibrate: ngspice ended before answering:\n[join [lrange $output end-20 end] \n]"
}

# An ngspice that has already ended leaves nothing to stop.
proc calibrate::stop {channel} {
    catch {puts $channel quit}
    catch {close $channel}
}

# one burst transient at the given codes
proc calibrate::transient {channel codes samples vdd path} {
    variable step
    variable max_step
    set commands [list "destroy all"]
    dict for {bank bits} $biquad_deck::banks {
        set code [dict get $codes $bank]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            set complement [expr {($code >> $bit) & 1 ? 0 : $vdd}]
            set node [string tolower $bank]t$bit
            lappend commands "alter v$node dc = $level" "alter v${node}b dc = $complement"
        }
    }
    set count [llength $samples]
    set stop [format %.4e [expr {[biquad_deck::sample_time [expr {$count - 1}]] + 2.0e-9}]]
    lappend commands "tran $step $stop 0 $max_step"
    for {set n 0} {$n < $count} {incr n} {
        set time [format %.7e [biquad_deck::sample_time $n]]
        foreach {name node} {x vin y vout v vlp} {
            lappend commands "meas tran ${name}_$n find v($node) at=$time"
        }
    }
    set start [clock milliseconds]
    set output [calibrate::send $channel $commands]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    ngspice::refuse_ignored_nodes $output
    calibrate::refuse_failures $output "the transient at [dict values $codes]"

    # samples file
    set lines [list $fit::header]
    for {set n 0} {$n < $count} {incr n} {
        set row [list $n]
        foreach name {x y v} {
            if {![regexp -line "^${name}_$n\\s+=\\s+(\\S+)" $output -> value]} {
                error "calibrate: ngspice gave no sample ${name}_$n at [dict values $codes]"
            }
            lappend row $value
        }
        lappend lines [join $row ,]
    }
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $seconds
}

# fits and figures of one samples file
proc calibrate::evaluate {path} {
    set samples [fit::read_samples $path]
    set x [dict get $samples x]
    set y [dict get $samples y]
    set v [dict get $samples v]
    set order2 [fit::order2 $x $y $v $fit::first]
    set order4 [fit::order4 $x $y $v $fit::first]
    fit::require_ratio $order2 order-2
    fit::require_ratio $order4 order-4

    set ideal [filter::figures [filter::coefficients $filter::ideal]]
    set figures [filter::figures $order2]
    set rest [expr {$fit::rest_periods - 1}]
    set result [dict create order2 $order2 order4 $order4 \
        f0_pct [expr {100.0 * ([dict get $figures f0] / [dict get $ideal f0] - 1.0)}] \
        q_pct [expr {100.0 * ([dict get $figures q] / [dict get $ideal q] - 1.0)}] \
        gain_db [expr {[dict get $figures gain_db] - [dict get $ideal gain_db]}] \
        ringing_out_mv [calibrate::span [lrange $y 0 $rest]] \
        ringing_lp_mv [calibrate::span [lrange $v 0 $rest]]]
    return $result
}

proc calibrate::span {values} {
    return [expr {1000.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
}

# Gauss-Newton step, and the scipy solver on the same problem
proc calibrate::solve {banks codes evaluation folder index} {
    set residual [trim_solver::residual [dict get $evaluation order2] [dict get $evaluation order4]]
    set jacobian [trim_solver::jacobian $banks $codes]
    set solution [trim_solver::solve $residual $jacobian $codes]
    set problem [trim_solver::write_problem [file join $folder problem_$index.txt] $residual $jacobian $codes]
    set output [exec python3 [file join $calibrate::root check trim_scipy.py] $problem]
    if {![regexp -line {^codes = (\d+) (\d+) (\d+)$} $output -> k1 k2 k3]} {
        error "calibrate: check/trim_scipy.py gave no codes:\n$output"
    }
    dict set solution scipy [dict create K1 $k1 K2 $k2 K3 $k3]
    dict set solution gap [trim_solver::gap [dict get $solution codes] [dict get $solution scipy]]
    return $solution
}

proc calibrate::run {} {
    set environment [calibrate::environment]
    dict with environment {}
    set banks [biquad_netlist::banks [biquad_netlist::mims $netlist sc_biquad] [biquad_netlist::model $header]]
    biquad_netlist::require_nodes [biquad_netlist::nets $netlist sc_biquad] [biquad_deck::start_nodes]
    set samples [fit::burst]
    set codes $biquad_deck::untrimmed
    set deck [file join $folder calibrate.sp]
    biquad_deck::write $deck $header $netlist $vdd $ibias $codes $samples $calibrate::options
    set channel [calibrate::start $deck]

    # untrimmed codes
    set seconds [calibrate::transient $channel $codes $samples $vdd [file join $folder samples_1.csv]]
    set raw [calibrate::evaluate [file join $folder samples_1.csv]]
    set solution [calibrate::solve $banks $codes $raw $folder 1]
    set gap [dict get $solution gap]
    set condition [dict get $solution condition]
    set ratios [list [dict get $raw order2 ratio] [dict get $raw order4 ratio]]

    # chosen codes, and a third run only when the second moves them
    set simulations 1
    set final $raw
    while {[dict get $solution codes] ne $codes && $simulations < 3} {
        set codes [dict get $solution codes]
        incr simulations
        set path [file join $folder samples_$simulations.csv]
        calibrate::transient $channel $codes $samples $vdd $path
        set final [calibrate::evaluate $path]
        lappend ratios [dict get $final order2 ratio] [dict get $final order4 ratio]
        set solution [calibrate::solve $banks $codes $final $folder $simulations]
        set gap [expr {max($gap, [dict get $solution gap])}]
    }
    calibrate::stop $channel

    set lines {}
    foreach {name value} [list \
        f0_raw_pct [dict get $raw f0_pct] \
        q_raw_pct [dict get $raw q_pct] \
        gain_raw_db [dict get $raw gain_db] \
        k1_raw [dict get $raw order2 k1] \
        f0_pct [dict get $final f0_pct] \
        q_pct [dict get $final q_pct] \
        gain_db [dict get $final gain_db] \
        k1_measured [dict get $final order2 k1] \
        offset_out_mv [expr {1000.0 * [dict get $raw order2 out_offset]}] \
        offset_lp_mv [expr {1000.0 * [dict get $raw order2 lp_offset]}] \
        ringing_out_mv [dict get $raw ringing_out_mv] \
        ringing_lp_mv [dict get $raw ringing_lp_mv] \
        fit2_ratio [tcl::mathfunc::min {*}[lmap {two four} $ratios {set two}]] \
        fit4_ratio [tcl::mathfunc::min {*}[lmap {two four} $ratios {set four}]] \
        condition $condition] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    foreach bank {K1 K2 K3} {
        lappend lines "[string tolower $bank]_code = [dict get $codes $bank]"
    }
    lappend lines "headroom_lsb = [trim_solver::headroom $biquad_deck::banks $codes]"
    lappend lines "simulations = $simulations" "solver_gap_lsb = $gap" [format "transient_s = %.1f" $seconds]
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch calibrate::run message]} {
        puts stderr $message
        exit 1
    }
}
