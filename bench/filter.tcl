namespace eval filter {
    variable pi [expr {acos(-1.0)}]
    variable clock 10.0e6
    variable ideal {K0 0.021 K1 0.5204 K2 0.5204 K3 0.0217}
}

# coefficients from ratios
proc filter::coefficients {ratios} {
    foreach key {K0 K1 K2 K3} {
        if {![dict exists $ratios $key]} {
            error "filter: ratio $key is missing"
        }
        set value [dict get $ratios $key]
        if {![string is double -strict $value]} {
            error "filter: ratio $key is not a number: \"$value\""
        }
        set $key $value
    }
    set lead [expr {1.0 + $K3}]
    return [dict create \
        a0 0.0 \
        a1 [expr {$K0 / $lead}] \
        a2 [expr {-$K0 / $lead}] \
        b1 [expr {($K1 * $K2 - $K3 - 2.0) / $lead}] \
        b2 [expr {1.0 / $lead}]]
}

proc filter::magnitude {coefficients frequency} {
    variable pi
    variable clock
    dict with coefficients {}
    set w [expr {2.0 * $pi * $frequency / $clock}]
    set nr [expr {$a0 + $a1 * cos($w) + $a2 * cos(2.0 * $w)}]
    set ni [expr {-$a1 * sin($w) - $a2 * sin(2.0 * $w)}]
    set dr [expr {1.0 + $b1 * cos($w) + $b2 * cos(2.0 * $w)}]
    set di [expr {-$b1 * sin($w) - $b2 * sin(2.0 * $w)}]
    return [expr {hypot($nr, $ni) / hypot($dr, $di)}]
}

proc filter::pole_frequency {coefficients} {
    variable pi
    variable clock
    dict with coefficients {}
    if {$b2 <= 0.0 || abs($b1) >= 2.0 * sqrt($b2)} {
        error "filter: the poles are not a complex pair (b1 = $b1, b2 = $b2)"
    }
    return [expr {acos(-$b1 / (2.0 * sqrt($b2))) * $clock / (2.0 * $pi)}]
}

# Golden-section search for the peak, then bisection for each -3 dB point.
proc filter::figures {coefficients} {
    set pole [filter::pole_frequency $coefficients]
    set low [expr {0.8 * $pole}]
    set high [expr {1.2 * $pole}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    while {$high - $low > 1.0e-3} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[filter::magnitude $coefficients $left] < [filter::magnitude $coefficients $right]} {
            set low $left
        } else {
            set high $right
        }
    }
    set f0 [expr {($low + $high) / 2.0}]
    set peak [filter::magnitude $coefficients $f0]
    set edge [expr {$peak / sqrt(2.0)}]
    set lower [filter::crossing $coefficients $edge [expr {0.5 * $f0}] $f0]
    set upper [filter::crossing $coefficients $edge $f0 [expr {1.5 * $f0}]]
    return [dict create \
        f0 $f0 \
        q [expr {$f0 / ($upper - $lower)}] \
        bandwidth [expr {$upper - $lower}] \
        gain_db [expr {20.0 * log10($peak)}]]
}

proc filter::crossing {coefficients level from to} {
    set from_above [expr {[filter::magnitude $coefficients $from] > $level}]
    set to_above [expr {[filter::magnitude $coefficients $to] > $level}]
    if {$from_above == $to_above} {
        error "filter: no -3 dB point between $from and $to Hz"
    }
    while {$to - $from > 1.0e-4} {
        set middle [expr {($from + $to) / 2.0}]
        if {([filter::magnitude $coefficients $middle] > $level) == $from_above} {
            set from $middle
        } else {
            set to $middle
        }
    }
    return [expr {($from + $to) / 2.0}]
}

# coefficients printed for check/behaviour.py
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] ne "coefficients" || [llength $argv] % 2 == 0} {
            error "usage: tclsh bench/filter.tcl coefficients K0 value K1 value K2 value K3 value"
        }
        set coefficients [filter::coefficients [lrange $argv 1 end]]
        foreach key {a0 a1 a2 b1 b2} {
            puts [format "%s = %.12g" $key [dict get $coefficients $key]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
