source [file join [file dirname [info script]] filter.tcl]
source [file join [file dirname [info script]] biquad_netlist.tcl]

namespace eval trim_spans {
    variable ideal_k1k2 [expr {0.5204 * 0.5204}]
    variable ideal_k3 0.0217

    # The K3 bank has a fourth bit so that it can take up settling error,
    # which only ever raises Q. Its untrimmed code stays at 4, where the
    # three-bit bank had its middle, and the added reach lies above it.
    variable start_codes {K3 4}
}

# cap corners from the kit
proc trim_spans::cap_corners {model_folder} {
    set corners [dict create]
    foreach {corner file} {typical parameters_cap_nom.spice high parameters_cap_high.spice low parameters_cap_low.spice} {
        set path [file join $model_folder $file]
        if {![file readable $path]} {
            error "trim_spans: no model file $path"
        }
        dict set corners $corner [biquad_netlist::mim_parameters $path]
    }
    return $corners
}

proc trim_spans::unit_ratio {corner unit trim} {
    set dw [expr {[dict get $corner dw] * 1.0e6}]
    return [expr {(($trim + $dw) / ($unit + $dw)) ** 2}]
}

# branch size in units of Cu
proc trim_spans::branch {counts group ratio code} {
    set entry [dict get $counts $group]
    set size [expr {[dict get $entry cu] + [dict get $entry ct] * $ratio}]
    if {[dict get $entry bits] > 0} {
        set size [expr {$size + $code * [dict get $entry step] * $ratio}]
    }
    return $size
}

# untrimmed code, the middle of the bank unless start_codes names another
proc trim_spans::start {counts group} {
    if {[dict exists $counts $group start]} {
        return [dict get $counts $group start]
    }
    set bits [dict get $counts $group bits]
    return [expr {$bits > 0 ? 1 << ($bits - 1) : 0}]
}

proc trim_spans::full {counts group} {
    return [expr {(1 << [dict get $counts $group bits]) - 1}]
}

proc trim_spans::ratios {counts ratio codes} {
    set ca [trim_spans::branch $counts CA $ratio 0]
    set cb [trim_spans::branch $counts CB $ratio 0]
    return [dict create \
        K0 [expr {[trim_spans::branch $counts K0 $ratio 0] / $cb}] \
        K1 [expr {[trim_spans::branch $counts K1 $ratio [dict get $codes K1]] / $ca}] \
        K2 [expr {[trim_spans::branch $counts K2 $ratio [dict get $codes K2]] / $cb}] \
        K3 [expr {[trim_spans::branch $counts K3 $ratio [dict get $codes K3]] / $cb}]]
}

proc trim_spans::f0 {counts ratio codes} {
    set coefficients [filter::coefficients [trim_spans::ratios $counts $ratio $codes]]
    return [dict get [filter::figures $coefficients] f0]
}

# figures of one cap corner, in percent, against the untrimmed codes
proc trim_spans::figures {counts ratio} {
    variable ideal_k1k2
    variable ideal_k3
    set middle [dict create]
    foreach group {K1 K2 K3} {
        dict set middle $group [trim_spans::start $counts $group]
    }
    set at_middle [trim_spans::ratios $counts $ratio $middle]
    set f0_middle [trim_spans::f0 $counts $ratio $middle]
    set result [dict create ratio $ratio]
    dict set result k1k2_middle_pct [expr {100.0 * ([dict get $at_middle K1] * [dict get $at_middle K2] / $ideal_k1k2 - 1.0)}]
    dict set result k3_middle_pct [expr {100.0 * ([dict get $at_middle K3] / $ideal_k3 - 1.0)}]

    # K2 bank in f0
    foreach {name code} [list k2_f0_low_pct 0 k2_f0_high_pct [trim_spans::full $counts K2]] {
        set f0 [trim_spans::f0 $counts $ratio [dict replace $middle K2 $code]]
        dict set result $name [expr {100.0 * ($f0 / $f0_middle - 1.0)}]
    }

    # banks in their own ratio
    foreach group {K1 K2 K3} {
        set lower [string tolower $group]
        set reference [trim_spans::branch $counts $group $ratio [dict get $middle $group]]
        set bottom [trim_spans::branch $counts $group $ratio 0]
        set top [trim_spans::branch $counts $group $ratio [trim_spans::full $counts $group]]
        dict set result ${lower}_low_pct [expr {100.0 * ($bottom / $reference - 1.0)}]
        dict set result ${lower}_high_pct [expr {100.0 * ($top / $reference - 1.0)}]
        dict set result ${lower}_lsb_pct [expr {100.0 * [dict get $counts $group step] * $ratio / $reference}]
    }

    # K3 at its full code and at code 0 against the ideal
    set full [trim_spans::ratios $counts $ratio [dict replace $middle K3 [trim_spans::full $counts K3]]]
    dict set result k3_full_vs_ideal_pct [expr {100.0 * ([dict get $full K3] / $ideal_k3 - 1.0)}]
    set zero [trim_spans::ratios $counts $ratio [dict replace $middle K3 0]]
    dict set result k3_zero_vs_ideal_pct [expr {100.0 * ([dict get $zero K3] / $ideal_k3 - 1.0)}]
    return $result
}

# Rules of the architecture's section Capacitors and trim, with the
# untrimmed codes in place of the middle codes. The middle-code rules hold
# at the typical cap corner only. The K3 reach is the project's own rule.
# Each 1% of a step left unsettled raises Q by about 12% to 15%, so a reach
# of 25% over the ideal K3 takes up about 2% of settling error, four times
# the whole phase's budget.
proc trim_spans::judge {corner figures} {
    set rules {
        k3_full_vs_ideal_pct min 25.0
        k2_f0_low_pct max -6.0
        k2_f0_high_pct min 6.0
        k1_low_pct max -6.5
        k1_high_pct min 6.5
        k1_lsb_pct max 0.6
        k2_lsb_pct max 0.6
        k3_low_pct max -19.0
        k3_high_pct min 14.0
        k3_lsb_pct max 6.0
    }
    if {$corner eq "typical"} {
        lappend rules k1k2_middle_pct span 1.0 k3_middle_pct span 3.0
    }
    set failures {}
    foreach {name kind limit} $rules {
        if {![dict exists $figures $name]} {
            lappend failures "$name is missing"
            continue
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            lappend failures "$name is not a number: \"$value\""
        } elseif {$kind eq "max" && $value > $limit} {
            lappend failures "$name = [format %.3f $value] is above $limit"
        } elseif {$kind eq "min" && $value < $limit} {
            lappend failures "$name = [format %.3f $value] is below $limit"
        } elseif {$kind eq "span" && abs($value) > $limit} {
            lappend failures "$name = [format %.3f $value] is outside +-$limit"
        }
    }
    return $failures
}

proc trim_spans::report {counts model_folder unit trim} {
    set corners [trim_spans::cap_corners $model_folder]
    set lines {}
    set failures {}
    foreach corner {typical high low} {
        set ratio [trim_spans::unit_ratio [dict get $corners $corner] $unit $trim]
        set figures [trim_spans::figures $counts $ratio]
        dict for {name value} $figures {
            lappend lines [format "%s.%s = %.4f" $corner $name $value]
        }
        foreach failure [trim_spans::judge $corner $figures] {
            lappend failures "$corner: $failure"
        }
    }
    return [list $lines $failures]
}

# counts of the biquad's array entry in lib/cells.tcl
proc trim_spans::design_counts {cells} {
    variable start_codes
    foreach entry $cells {
        lassign $entry generator parameters
        if {$generator ne "capacitor_array" || ![dict exists $parameters groups]} {
            continue
        }
        set parameters [capacitor_array::check $parameters]
        set groups [dict get $parameters groups]
        if {[lsort [dict keys $groups]] ne {CA CB K0 K1 K2 K3}} {
            continue
        }
        set banks [dict get $parameters banks]
        set fixed [dict get $parameters fixed]
        set counts [dict create]
        dict for {group cu} $groups {
            lassign [expr {[dict exists $banks $group] ? [dict get $banks $group] : {0 0}}] bits step
            set ct [expr {[dict exists $fixed $group] ? [dict get $fixed $group] : 0}]
            dict set counts $group [dict create cu $cu ct $ct bits $bits step $step]
            if {[dict exists $start_codes $group]} {
                dict set counts $group start [dict get $start_codes $group]
            }
        }
        return $counts
    }
    error "trim_spans: lib/cells.tcl has no capacitor array with the groups CA, CB, K0, K1, K2 and K3"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib load.tcl]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    lassign [trim_spans::report [trim_spans::design_counts $cells] $models 3.0 1.0] lines failures
    puts [join $lines \n]
    foreach failure $failures {
        puts "rule broken: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
