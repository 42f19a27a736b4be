package require math::linearalgebra
source [file join [file dirname [info script]] filter.tcl]
source [file join [file dirname [info script]] biquad_deck.tcl]

namespace eval trim_solver {
    variable integrators {K1 CA K2 CB K3 CB}
    variable widths $biquad_deck::banks
    variable fit_keys {a0 a1 a2 b1 b2 k1 a3 a4 b3 b4}
}

proc trim_solver::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "trim_solver: $what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc trim_solver::upper {bank} {
    variable widths
    return [expr {(1 << [dict get $widths $bank]) - 1}]
}

# Decimal only, since Tcl reads a leading zero as octal.
proc trim_solver::code {codes bank} {
    if {![dict exists $codes $bank]} {
        error "trim_solver: code $bank is missing"
    }
    set value [dict get $codes $bank]
    if {![regexp {^[0-9]+$} $value]} {
        error "trim_solver: code $bank is not a whole number: \"$value\""
    }
    scan $value %d code
    if {$code > [trim_solver::upper $bank]} {
        error "trim_solver: code $bank = $code is above [trim_solver::upper $bank]"
    }
    return $code
}

proc trim_solver::codes {codes} {
    set result [dict create]
    foreach bank {K1 K2 K3} {
        dict set result $bank [trim_solver::code $codes $bank]
    }
    return $result
}

proc trim_solver::capacitance {value what} {
    set value [trim_solver::number $value $what]
    if {$value <= 0.0} {
        error "trim_solver: $what = $value is not positive"
    }
    return $value
}

# capacitances of the banks
proc trim_solver::read_banks {banks} {
    variable widths
    set result [dict create]
    foreach key {CA CB K0 {K1 fixed} {K2 fixed} {K3 fixed} {K1 bits} {K2 bits} {K3 bits}} {
        if {![dict exists $banks {*}$key]} {
            error "trim_solver: $key is missing"
        }
    }
    foreach key {CA CB K0} {
        dict set result $key [trim_solver::capacitance [dict get $banks $key] $key]
    }
    foreach bank {K1 K2 K3} {
        dict set result $bank fixed [trim_solver::capacitance [dict get $banks $bank fixed] "$bank fixed"]
        set bits [dict get $banks $bank bits]
        if {[llength $bits] != [dict get $widths $bank]} {
            error "trim_solver: $bank has [llength $bits] bits, expected [dict get $widths $bank]"
        }
        set values {}
        set index 0
        foreach bit $bits {
            lappend values [trim_solver::capacitance $bit "$bank bit $index"]
            incr index
        }
        dict set result $bank bits $values
    }
    return $result
}

proc trim_solver::ratios {banks codes} {
    variable integrators
    set banks [trim_solver::read_banks $banks]
    set codes [trim_solver::codes $codes]
    set result [dict create K0 [expr {[dict get $banks K0] / [dict get $banks CB]}]]
    dict for {bank integrator} $integrators {
        set code [dict get $codes $bank]
        set size [dict get $banks $bank fixed]
        set index 0
        foreach bit [dict get $banks $bank bits] {
            if {($code >> $index) & 1} {
                set size [expr {$size + $bit}]
            }
            incr index
        }
        dict set result $bank [expr {$size / [dict get $banks $integrator]}]
    }
    return $result
}

# mean LSB of each bank as a ratio
proc trim_solver::steps {banks} {
    variable integrators
    set banks [trim_solver::read_banks $banks]
    set result [dict create]
    dict for {bank integrator} $integrators {
        set sum [::tcl::mathop::+ {*}[dict get $banks $bank bits]]
        dict set result $bank [expr {$sum / [trim_solver::upper $bank] / [dict get $banks $integrator]}]
    }
    return $result
}

proc trim_solver::residual {fit2 fit4} {
    variable fit_keys
    set ideal [filter::coefficients $filter::ideal]
    set values [dict create]
    foreach key $fit_keys {
        set fit [expr {$key in {a3 a4 b3 b4} ? $fit4 : $fit2}]
        if {![dict exists $fit $key]} {
            error "trim_solver: fit coefficient $key is missing"
        }
        dict set values $key [trim_solver::number [dict get $fit $key] "fit coefficient $key"]
    }
    dict with values {}
    return [list $a0 \
        [expr {$a1 - [dict get $ideal a1]}] \
        [expr {$a2 - [dict get $ideal a2]}] \
        [expr {$b1 - [dict get $ideal b1]}] \
        [expr {$b2 - [dict get $ideal b2]}] \
        [expr {$k1 - [dict get $filter::ideal K1]}] \
        $a3 $a4 $b3 $b4]
}

# Rows in the residual's order, columns K1 K2 K3 codes.
proc trim_solver::jacobian {banks codes} {
    set ratios [trim_solver::ratios $banks $codes]
    dict with ratios {}
    set steps [trim_solver::steps $banks]
    set lsb1 [dict get $steps K1]
    set lsb2 [dict get $steps K2]
    set lsb3 [dict get $steps K3]
    set lead [expr {1.0 + $K3}]
    set square [expr {$lead * $lead}]
    return [list \
        {0.0 0.0 0.0} \
        [list 0.0 0.0 [expr {-$K0 / $square * $lsb3}]] \
        [list 0.0 0.0 [expr {$K0 / $square * $lsb3}]] \
        [list [expr {$K2 / $lead * $lsb1}] [expr {$K1 / $lead * $lsb2}] [expr {(1.0 - $K1 * $K2) / $square * $lsb3}]] \
        [list 0.0 0.0 [expr {-1.0 / $square * $lsb3}]] \
        [list $lsb1 0.0 0.0] \
        {0.0 0.0 0.0} \
        {0.0 0.0 0.0} \
        {0.0 0.0 0.0} \
        {0.0 0.0 0.0}]
}

proc trim_solver::check_problem {residual jacobian} {
    variable fit_keys
    set rows [llength $fit_keys]
    if {[llength $residual] != $rows} {
        error "trim_solver: the residual has [llength $residual] entries, expected $rows"
    }
    if {[llength $jacobian] != $rows} {
        error "trim_solver: the Jacobian has [llength $jacobian] rows, expected $rows"
    }
    set index 0
    foreach value $residual row $jacobian {
        set key [lindex $fit_keys $index]
        trim_solver::number $value "residual entry $key"
        if {[llength $row] != 3} {
            error "trim_solver: Jacobian row $key has [llength $row] columns, expected 3"
        }
        foreach entry $row bank {K1 K2 K3} {
            trim_solver::number $entry "Jacobian entry $key $bank"
        }
        incr index
    }
}

proc trim_solver::model_cost {residual jacobian move} {
    set cost 0.0
    foreach value $residual row $jacobian {
        foreach entry $row step $move {
            set value [expr {$value + $entry * $step}]
        }
        set cost [expr {$cost + $value * $value}]
    }
    return $cost
}

proc trim_solver::condition {jacobian} {
    set singular [lindex [math::linearalgebra::determineSVD $jacobian] 1]
    set largest [::tcl::mathfunc::max {*}$singular]
    set smallest [::tcl::mathfunc::min {*}$singular]
    if {$smallest <= 1.0e-12 * $largest} {
        error "trim_solver: the Jacobian is singular (singular values $singular)"
    }
    return [expr {$largest / $smallest}]
}

# every choice of free, lower and upper for the three banks
proc trim_solver::active_sets {} {
    set sets {{}}
    foreach bank {K1 K2 K3} {
        set grown {}
        foreach partial $sets {
            foreach state {free lower upper} {
                lappend grown [concat $partial [list $bank $state]]
            }
        }
        set sets $grown
    }
    return $sets
}

# least-squares step of the free banks with the others at their bounds,
# or nothing when it leaves the box
proc trim_solver::bounded_step {residual jacobian codes states} {
    set result [dict create]
    set free {}
    dict for {bank state} $states {
        switch $state {
            lower {dict set result $bank 0.0}
            upper {dict set result $bank [expr {double([trim_solver::upper $bank])}]}
            free {lappend free $bank}
        }
    }
    set shifted {}
    foreach value $residual row $jacobian {
        foreach entry $row bank {K1 K2 K3} {
            if {[dict exists $result $bank]} {
                set value [expr {$value + $entry * ([dict get $result $bank] - [dict get $codes $bank])}]
            }
        }
        lappend shifted $value
    }
    if {[llength $free]} {
        set columns [lmap bank $free {lsearch {K1 K2 K3} $bank}]
        set reduced [lmap row $jacobian {lmap column $columns {lindex $row $column}}]
        set transposed [math::linearalgebra::transpose $reduced]
        set normal [math::linearalgebra::matmul $transposed $reduced]
        set gradient [math::linearalgebra::matmul $transposed $shifted]
        if {[llength $free] == 1} {
            set normal [list [list [lindex $normal 0]]]
            set gradient [list $gradient]
        }
        set step [math::linearalgebra::solveGauss $normal [math::linearalgebra::scale -1.0 $gradient]]
        foreach bank $free move $step {
            set value [expr {[dict get $codes $bank] + $move}]
            if {$value < 0.0 || $value > [trim_solver::upper $bank]} {
                return {}
            }
            dict set result $bank $value
        }
    }
    return [dict create K1 [dict get $result K1] K2 [dict get $result K2] K3 [dict get $result K3]]
}

proc trim_solver::solve {residual jacobian codes} {
    trim_solver::check_problem $residual $jacobian
    set codes [trim_solver::codes $codes]
    set condition [trim_solver::condition $jacobian]

    # bounded continuous optimum
    # Each bank is free or held at one of its bounds, and the least cost
    # of the feasible choices is the optimum of the box-bounded problem. A
    # plain step clamped afterwards can land several LSBs from it.
    set continuous {}
    foreach states [trim_solver::active_sets] {
        set candidate [trim_solver::bounded_step $residual $jacobian $codes $states]
        if {$candidate eq {}} {
            continue
        }
        set move [lmap bank {K1 K2 K3} {expr {[dict get $candidate $bank] - [dict get $codes $bank]}}]
        set cost [trim_solver::model_cost $residual $jacobian $move]
        if {$continuous eq {} || $cost < $continuous_cost} {
            set continuous $candidate
            set continuous_cost $cost
        }
    }
    set rounded [dict create]
    dict for {bank value} $continuous {
        dict set rounded $bank [expr {round($value)}]
    }

    # neighbours of the rounded code
    set candidates {{}}
    foreach bank {K1 K2 K3} {
        set grown {}
        foreach partial $candidates {
            foreach offset {-1 0 1} {
                set code [expr {[dict get $rounded $bank] + $offset}]
                if {$code >= 0 && $code <= [trim_solver::upper $bank]} {
                    lappend grown [concat $partial [list $bank $code]]
                }
            }
        }
        set candidates $grown
    }
    set best {}
    foreach candidate $candidates {
        set move {}
        foreach bank {K1 K2 K3} {
            lappend move [expr {[dict get $candidate $bank] - [dict get $codes $bank]}]
        }
        set cost [trim_solver::model_cost $residual $jacobian $move]
        if {$best eq {} || $cost < $best_cost} {
            set best $candidate
            set best_cost $cost
        }
    }
    return [dict create codes $best continuous $continuous cost $best_cost condition $condition]
}

proc trim_solver::write_problem {path residual jacobian codes} {
    trim_solver::check_problem $residual $jacobian
    set codes [trim_solver::codes $codes]
    set lines [list "residual [join [lmap value $residual {format %.17g $value}]]"]
    foreach row $jacobian {
        lappend lines "jacobian [join [lmap value $row {format %.17g $value}]]"
    }
    lappend lines "codes [dict values $codes]"
    lappend lines "lower 0 0 0"
    lappend lines "upper [lmap bank {K1 K2 K3} {trim_solver::upper $bank}]"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# largest code difference in LSB
proc trim_solver::gap {first second} {
    set first [trim_solver::codes $first]
    set second [trim_solver::codes $second]
    set largest 0
    foreach bank {K1 K2 K3} {
        set largest [expr {max($largest, abs([dict get $first $bank] - [dict get $second $bank]))}]
    }
    return $largest
}

# least distance of any code from either end of its bank, in LSB
proc trim_solver::headroom {banks codes} {
    if {![dict size $banks]} {
        error "trim_solver: no banks to take the headroom of"
    }
    dict for {bank value} $codes {
        if {![dict exists $banks $bank]} {
            error "trim_solver: code $bank is not one of the banks [dict keys $banks]"
        }
    }
    set least {}
    dict for {bank bits} $banks {
        if {![string is integer -strict $bits] || $bits < 1} {
            error "trim_solver: bank $bank has no whole number of bits: \"$bits\""
        }
        if {![dict exists $codes $bank]} {
            error "trim_solver: code $bank is missing"
        }
        set value [dict get $codes $bank]
        if {![regexp {^-?[0-9]+$} $value]} {
            error "trim_solver: code $bank is not a whole number: \"$value\""
        }
        scan $value %lld code
        set top [expr {(1 << $bits) - 1}]
        if {$code < 0} {
            error "trim_solver: code $bank = $code is below 0"
        }
        if {$code > $top} {
            error "trim_solver: code $bank = $code is above $top"
        }
        set distance [expr {min($code, $top - $code)}]
        if {$least eq {} || $distance < $least} {
            set least $distance
        }
    }
    return $least
}
