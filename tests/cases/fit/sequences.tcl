namespace eval sequences {
    variable out_offset 0.002
    variable lp_offset -0.003
    variable kick {0.60 0.50 0.58 0.52 0.57}
}

# ideal samples on the burst
# Five input samples ahead of the burst, dropped afterwards, leave the block
# ringing at the first kept sample. Each offset enters as its equation's
# constant, so the outputs start at the ground and settle to the offset.
proc sequences::ideal {} {
    variable out_offset
    variable lp_offset
    variable kick
    set out [filter::coefficients $filter::ideal]
    set level [expr {1.0 + [dict get $out b1] + [dict get $out b2]}]
    set lp [dict create a0 0.0 a1 0.0 a2 [expr {[dict get $out a1] * [dict get $filter::ideal K1]}] \
        b1 [dict get $out b1] b2 [dict get $out b2]]
    dict set out constant [expr {$out_offset * $level}]
    dict set lp constant [expr {$lp_offset * $level}]

    set x [concat $kick [fit::burst]]
    set start [llength $kick]
    return [dict create \
        x [lrange $x $start end] \
        y [lrange [fit::simulate $out $x] $start end] \
        v [lrange [fit::simulate $lp $x] $start end]]
}

# Gaussian sample error
# Park and Miller's minimal standard generator, two uniform draws a
# Box-Muller pair.
proc sequences::gaussian {seed count rms} {
    set pi [expr {acos(-1.0)}]
    set values {}
    while {[llength $values] < $count} {
        set seed [expr {($seed * 16807) % 2147483647}]
        set first [expr {double($seed) / 2147483647}]
        set seed [expr {($seed * 16807) % 2147483647}]
        set second [expr {double($seed) / 2147483647}]
        set radius [expr {$rms * sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(2.0 * $pi * $second)}] [expr {$radius * sin(2.0 * $pi * $second)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc sequences::add {samples errors} {
    lmap sample $samples error $errors {expr {$sample + $error}}
}
