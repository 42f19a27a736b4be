package require math::linearalgebra
source [file join [file dirname [info script]] filter.tcl]

namespace eval fit {
    variable ground 0.55
    variable peak 0.15
    variable rest_periods 8
    variable burst_periods 16
    variable periods [expr {$rest_periods + 2 * $burst_periods}]
    variable first [expr {$rest_periods - 4}]
    variable header period,vin,vout,vlp
    variable ratio_limit 1.0e-9

    # The ridge only has to settle the common factor that noiseless samples
    # leave free. A weight of 0.1 keeps it settled under 10 uV of sample
    # error, which under a weight of 1e-6 moves b1 by about 1, and moves the
    # excess coefficients that the samples do fix, as those of a third pole,
    # by about a tenth.
    variable ridge 0.1
}

# samples file
proc fit::read_samples {path} {
    variable header
    variable periods
    if {![file isfile $path]} {
        error "fit: no samples file $path"
    }
    if {[catch {open $path r} channel]} {
        error "fit: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text] \n]
    set head [string trim [lindex $lines 0]]
    if {$head ne $header} {
        error "fit: $path line 1: header \"$head\", expected \"$header\""
    }

    set samples [dict create period {} x {} y {} v {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 4} {
            error "fit: $path line $number: [llength $fields] fields, expected 4"
        }
        set values [lmap name {period vin vout vlp} field $fields {
            fit::number $path $number $name [string trim $field]
        }]
        lassign $values period vin vout vlp
        set expected [expr {$number - 2}]
        if {$period != $expected} {
            error "fit: $path line $number: period [string trim [lindex $fields 0]], expected $expected"
        }
        dict lappend samples period $expected
        dict lappend samples x $vin
        dict lappend samples y $vout
        dict lappend samples v $vlp
    }

    set count [expr {$number - 1}]
    if {$count < $periods} {
        error "fit: $path has $count periods, the fit needs $periods"
    }
    return $samples
}

# one field as a finite number
# ngspice prints nan and inf for a failed point, and expr would read 010 as
# octal, so a field must look decimal and is read with scan.
proc fit::number {path line name field} {
    if {[regexp -nocase {^[-+]?(nan|inf)} $field]} {
        error "fit: $path line $line: $name is not finite: \"$field\""
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
        error "fit: $path line $line: $name is not a number: \"$field\""
    }
    set value [scan $field %g]
    if {abs($value) > 1.7976931348623157e308} {
        error "fit: $path line $line: $name is not finite: \"$field\""
    }
    return $value
}

# equation-error rows
# Each period n gives a VOUT row and a VLP row on samples less the analog
# ground. The columns are b1..bK, a0..aK, c0..cK and one constant an output.
proc fit::equations {x y v first order} {
    variable ground
    set count [llength $x]
    if {[llength $y] != $count || [llength $v] != $count} {
        error "fit: the input has $count samples, VOUT [llength $y] and VLP [llength $v]"
    }
    if {![string is integer -strict $first] || $first < $order} {
        error "fit: the order-$order fit starts at sample $first, it needs at least $order before"
    }
    set unknowns [expr {3 * $order + 4}]
    set equations [expr {2 * ($count - $first)}]
    if {$equations < $unknowns} {
        error "fit: the order-$order fit has $equations equations from sample $first on, fewer than its $unknowns unknowns"
    }

    foreach name {x y v} {
        set $name [lmap value [set $name] {expr {$value - $ground}}]
    }
    set names {}
    for {set k 1} {$k <= $order} {incr k} {
        lappend names b$k
    }
    foreach prefix {a c} {
        for {set k 0} {$k <= $order} {incr k} {
            lappend names $prefix$k
        }
    }
    lappend names out_constant lp_constant

    set zeros [lrepeat [expr {$order + 1}] 0.0]
    set matrix {}
    set rhs {}
    for {set n $first} {$n < $count} {incr n} {
        set past [expr {$n - $order}]
        set input [lreverse [lrange $x $past $n]]
        set output [lmap value [lreverse [lrange $y $past [expr {$n - 1}]]] {expr {-$value}}]
        set low [lmap value [lreverse [lrange $v $past [expr {$n - 1}]]] {expr {-$value}}]
        lappend matrix [concat $output $input $zeros 1.0 0.0] [concat $low $zeros $input 0.0 1.0]
        lappend rhs [lindex $y $n] [lindex $v $n]
    }
    return [list $names $matrix $rhs]
}

# scaled least-squares solve
# Columns are scaled to unit norm, and the ratio is the smallest over the
# largest singular value of that scaled matrix with any ridge rows below it.
proc fit::solve {names matrix rhs excess ridge} {
    set norms {}
    foreach name $names column [math::linearalgebra::transpose $matrix] {
        set norm [math::linearalgebra::norm_two $column]
        if {$norm == 0.0} {
            error "fit: the column of $name is all zero"
        }
        lappend norms $norm
    }
    set scaled [lmap row $matrix {
        lmap value $row norm $norms {expr {$value / $norm}}
    }]

    set squares 0.0
    foreach column [math::linearalgebra::transpose $scaled] {
        set squares [expr {$squares + [math::linearalgebra::norm_two $column] ** 2}]
    }
    set weight [expr {$ridge * sqrt($squares / [llength $names])}]
    foreach name $excess {
        set row [math::linearalgebra::mkVector [llength $names] 0.0]
        lset row [lsearch -exact $names $name] $weight
        lappend scaled $row
        lappend rhs 0.0
    }

    set singular [lindex [math::linearalgebra::determineSVD $scaled] 1]
    set ratio [expr {[tcl::mathfunc::min {*}$singular] / [tcl::mathfunc::max {*}$singular]}]
    set solution [math::linearalgebra::leastSquaresSVD $scaled $rhs]

    set result [dict create]
    foreach name $names value $solution norm $norms {
        dict set result $name [expr {$value / $norm}]
    }
    dict set result ratio $ratio
    dict set result rows [llength $matrix]
    return $result
}

# offsets as output levels at rest
proc fit::offsets {result order} {
    set level 1.0
    for {set k 1} {$k <= $order} {incr k} {
        set level [expr {$level + [dict get $result b$k]}]
    }
    dict set result out_offset [expr {[dict get $result out_constant] / $level}]
    dict set result lp_offset [expr {[dict get $result lp_constant] / $level}]
    return [dict remove $result out_constant lp_constant]
}

proc fit::order2 {x y v first} {
    lassign [fit::equations $x $y $v $first 2] names matrix rhs
    set result [fit::offsets [fit::solve $names $matrix $rhs {} 0.0] 2]
    dict set result k1 [expr {[dict get $result c2] / [dict get $result a1]}]
    set keys {b1 b2 a0 a1 a2 c0 c1 c2 out_offset lp_offset k1 ratio rows}
    return [dict create {*}[concat {*}[lmap key $keys {list $key [dict get $result $key]}]]]
}

proc fit::order4 {x y v first {ridge ""}} {
    if {$ridge eq ""} {
        set ridge $fit::ridge
    }
    if {![string is double -strict $ridge] || $ridge < 0.0} {
        error "fit: the ridge weight is not a number of zero or more: \"$ridge\""
    }
    lassign [fit::equations $x $y $v $first 4] names matrix rhs
    set excess {a3 a4 b3 b4 c3 c4}
    set result [fit::offsets [fit::solve $names $matrix $rhs $excess $ridge] 4]
    set keys {b1 b2 b3 b4 a0 a1 a2 a3 a4 c0 c1 c2 c3 c4 out_offset lp_offset ratio rows}
    return [dict create {*}[concat {*}[lmap key $keys {list $key [dict get $result $key]}]]]
}

proc fit::require_ratio {result name} {
    variable ratio_limit
    if {![dict exists $result ratio]} {
        error "fit: the $name fit has no singular-value ratio"
    }
    set ratio [dict get $result ratio]
    if {!($ratio >= $ratio_limit)} {
        error "fit: the $name fit is singular, singular-value ratio [format %.3g $ratio] under [format %.3g $ratio_limit]"
    }
    return $ratio
}

# order-2 difference equation from rest
# Input and output are taken against the analog ground and rest there before
# the first sample. The optional constant is the equation's constant term.
proc fit::simulate {coefficients x} {
    variable ground
    set constant 0.0
    if {[dict exists $coefficients constant]} {
        set constant [dict get $coefficients constant]
    }
    foreach key {a0 a1 a2 b1 b2} {
        if {![dict exists $coefficients $key]} {
            error "fit: coefficient $key is missing"
        }
        set $key [dict get $coefficients $key]
    }
    foreach key {a0 a1 a2 b1 b2 constant} {
        if {![string is double -strict [set $key]]} {
            error "fit: coefficient $key is not a number: \"[set $key]\""
        }
    }

    set x1 0.0
    set x2 0.0
    set y1 0.0
    set y2 0.0
    set outputs {}
    foreach sample $x {
        set x0 [expr {$sample - $ground}]
        set y0 [expr {-$b1 * $y1 - $b2 * $y2 + $a0 * $x0 + $a1 * $x1 + $a2 * $x2 + $constant}]
        lappend outputs [expr {$y0 + $ground}]
        set x2 $x1
        set x1 $x0
        set y2 $y1
        set y1 $y0
    }
    return $outputs
}

# stimulus
# The ring-down after the burst is as long as the burst.
proc fit::burst {{burst ""}} {
    variable ground
    variable peak
    variable rest_periods
    if {$burst eq ""} {
        set burst $fit::burst_periods
    }
    if {![string is integer -strict $burst] || $burst < 1} {
        error "fit: the burst is not a count of periods: \"$burst\""
    }
    set f0 [dict get [filter::figures [filter::coefficients $filter::ideal]] f0]
    set step [expr {2.0 * $filter::pi * $f0 / $filter::clock}]
    set samples [lrepeat $rest_periods $ground]
    for {set k 0} {$k < $burst} {incr k} {
        lappend samples [expr {$ground + $peak * sin($step * $k)}]
    }
    lappend samples {*}[lrepeat $burst $ground]
    return $samples
}
