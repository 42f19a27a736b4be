set bench [file dirname [file normalize [info script]]]
source [file join $bench calibrate.tcl]

namespace eval loss_study {
    variable root [file dirname $::bench]
    variable folder [file join $root build loss_study]
    variable schematic [file join $root blocks sc_biquad sc_biquad.spice]
    variable extraction [file join $root build merged sc_biquad.spice]

    # Early phase 2 starts to fall at 97.125 ns of each period, and the
    # residuals are read just before.
    variable top_release 97.0e-9

    # the schematic's includes, and the merged extractions that replace them
    variable parts {
        amplifiers {blocks/ota/ota.spice blocks/ota/bias_network.spice}
        switches {lib/transmission_gate.spice lib/trim_bit.spice}
        array {lib/capacitor_array_full.spice}
    }
    variable cells {
        amplifiers {ota bias_network}
        switches {tg_n10_p10_l0p15_f2 tg_n20_p20_l0p15_f4
            trim_n1_p1_h0p42_l0p15 trim_n2_p2_h0p42_l0p15 trim_n4_p4_h1p2_l0p15}
        array {capacitor_array_cau50_cbu117_k1u24t5_k2u52t6s2_k3u2t4_k0u2f3}
    }

    # top-plate nets of integrator A, and each top net's own bottoms
    variable side_a {vga ta}
    variable own {
        vga {vlp}
        vgb {vout}
        ta {bottom_k1 bottom_k1_*}
        tb {bottom_k0 bottom_k2 bottom_k3 bottom_k2_* bottom_k3_*}
    }
    variable static {0 vss vdd vcm ibias k?t? k?t?b}
    variable driven {vout vlp vin bottom_k*}
    variable clocks {p1 p1b p1e p1eb p2 p2b p2e p2eb}

    variable kinds {
        static "to the supplies and static nets"
        own "across a branch's own capacitor"
        across "between the two integrators' top-plate nets"
        within "within one integrator's top-plate nets"
        top_driven "from top-plate nets to other driven and clock nets"
        driven "among driven and clock nets"
        inner "to the amplifiers' and switches' inner nets"
    }
}

proc loss_study::matches {net patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

proc loss_study::node_kind {net} {
    variable static
    variable driven
    variable clocks
    set net [string tolower $net]
    if {$net in {vga vgb ta tb}} {
        return top
    }
    if {[loss_study::matches $net $static]} {
        return static
    }
    if {[loss_study::matches $net $driven]} {
        return driven
    }
    if {$net in $clocks} {
        return driven
    }
    return inner
}

# kind of one parasitic capacitor, by the nets at its ends
proc loss_study::kind {first second} {
    variable side_a
    variable own
    set first [string tolower $first]
    set second [string tolower $second]
    set kinds [list [loss_study::node_kind $first] [loss_study::node_kind $second]]
    if {"static" in $kinds} {
        return static
    }
    if {$kinds eq {top top}} {
        if {($first in $side_a) == ($second in $side_a)} {
            return within
        }
        return across
    }
    if {"top" in $kinds} {
        if {[lindex $kinds 0] eq "top"} {
            set top $first
            set other $second
        } else {
            set top $second
            set other $first
        }
        if {[loss_study::matches $other [dict get $own $top]]} {
            return own
        }
        if {"inner" in $kinds} {
            return inner
        }
        return top_driven
    }
    if {"inner" in $kinds} {
        return inner
    }
    return driven
}

# finer kind, for the round that splits each kind by the nets it joins
proc loss_study::detail {first second} {
    set kind [loss_study::kind $first $second]
    set first [string tolower $first]
    set second [string tolower $second]
    set ends [lsort [list $first $second]]
    set kinds [lsort [list [loss_study::node_kind $first] [loss_study::node_kind $second]]]
    set outputs {vout vlp}
    switch $kind {
        across {
            if {$ends eq {vga vgb}} {
                return across.direct
            }
            return across.switched
        }
        driven {
            if {[lsearch -regexp $ends {^p[12]}] >= 0} {
                return driven.clock
            }
            if {$ends eq {vlp vout}} {
                return driven.outputs
            }
            if {[lindex $ends 0] in $outputs || [lindex $ends 1] in $outputs} {
                return driven.output_bottom
            }
            if {"vin" in $ends} {
                return driven.input
            }
            return driven.bottoms
        }
        static {
            if {$kinds eq {static static}} {
                return static.static
            }
            set other [expr {[loss_study::node_kind $first] eq "static" ? $second : $first}]
            if {$other in {vga vgb ta tb}} {
                return static.top
            }
            if {$other in $outputs} {
                return static.output
            }
            if {[loss_study::node_kind $other] eq "driven"} {
                return static.driven
            }
            return static.inner
        }
    }
    return $kind
}

proc loss_study::read_file {path} {
    return [biquad_netlist::read_text $path file]
}

proc loss_study::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the whole extraction with only the parasitic capacitors of the kept kinds,
# less those of the dropped details
proc loss_study::flat {keep {drop {}} {ground {}}} {
    variable extraction
    set lines {}
    foreach line [split [loss_study::read_file $extraction] \n] {
        if {[regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name first second value]} {
            if {[loss_study::kind $first $second] ni $keep} {
                continue
            }
            set detail [loss_study::detail $first $second]
            if {$detail in $drop} {
                continue
            }
            # the same capacitance from each end to VSS instead
            if {$detail in $ground} {
                lappend lines "${name}_first $first VSS $value" "${name}_second $second VSS $value"
                continue
            }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# the schematic's top cell over the merged extraction of the named parts
proc loss_study::hierarchical {extracted {ideal 0}} {
    variable root
    variable schematic
    variable parts
    variable cells
    set lines {}
    dict for {part files} $parts {
        if {$ideal && $part eq "amplifiers"} {
            lappend lines {*}[loss_study::ideal_amplifier] ".include [file join $root blocks ota bias_network.spice]"
        } elseif {$part in $extracted} {
            foreach cell [dict get $cells $part] {
                set path [file join $root build merged $cell.spice]
                loss_study::read_file $path
                lappend lines ".include $path"
            }
        } else {
            foreach file $files {
                lappend lines ".include [file join $root $file]"
            }
        }
    }
    set inside 0
    foreach line [split [loss_study::read_file $schematic] \n] {
        if {[regexp -nocase {^\.subckt\s+sc_biquad\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
    }
    if {!$inside} {
        error "loss_study: $schematic holds no sc_biquad"
    }
    return [join $lines \n]\n
}

# For study copies only. The output follows VCM plus a gain of 10^4 on the
# input difference at once, so nothing is left to settle.
proc loss_study::ideal_amplifier {} {
    return [list ".subckt ota VDD VSS INP INN OUT VGP VGN CBP CBN" \
        "eamplifier OUT INP INP INN 1e4" ".ends ota"]
}

# every study netlist as name, label and text
proc loss_study::variants {} {
    variable kinds
    set all [dict keys $kinds]
    set result [list \
        schematic "schematic" [loss_study::hierarchical {}] \
        amplifiers "amplifiers and bias network extracted" [loss_study::hierarchical amplifiers] \
        switches "switches and trim bits extracted" [loss_study::hierarchical switches] \
        array "capacitor array extracted" [loss_study::hierarchical array] \
        parts "every part extracted, the top cell's wiring not" [loss_study::hierarchical {amplifiers switches array}] \
        devices "whole block, devices only" [loss_study::flat {}]]
    dict for {kind label} $kinds {
        lappend result only_$kind "whole block, devices and capacitors $label" [loss_study::flat [list $kind]]
    }
    dict for {kind label} $kinds {
        set keep [lsearch -all -inline -not -exact $all $kind]
        lappend result without_$kind "whole block without capacitors $label" [loss_study::flat $keep]
    }
    lappend result whole "whole block extracted" [loss_study::flat $all]
    lappend result schematic_ideal "schematic, ideal amplifiers" [loss_study::hierarchical {} 1]
    lappend result parts_ideal "array and switches extracted, ideal amplifiers" \
        [loss_study::hierarchical {switches array} 1]
    foreach detail {across.direct across.switched driven.clock driven.outputs driven.output_bottom
            driven.input driven.bottoms static.static static.top static.output static.driven static.inner} {
        lappend result without_$detail "whole block without capacitors $detail" [loss_study::flat $all [list $detail]]
    }
    foreach detail {across.switched driven.bottoms} {
        lappend result grounded_$detail "whole block with capacitors $detail taken to VSS at both ends" \
            [loss_study::flat $all {} [list $detail]]
    }
    return $result
}

proc loss_study::configuration {name netlist} {
    return [join [list \
        {include = "signoff/sc_biquad.limits.toml"} "" \
        {[[cell]]} {name = "sc_biquad"} "schematic = \"$netlist\"" "" \
        {[[bench]]} {name = "calibrate"} {command = "tclsh bench/calibrate.tcl"} {cell = "sc_biquad"}] \n]\n
}

# figures of one finished run, from the bench's own log
proc loss_study::figures {path} {
    set text [loss_study::read_file $path]
    set result [dict create]
    foreach name {f0_raw_pct q_raw_pct gain_raw_db f0_pct q_pct gain_db k1_code k2_code k3_code} {
        if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
            error "loss_study: $path gives no $name"
        }
        dict set result $name $value
    }
    return $result
}

proc loss_study::finished {job channel} {
    variable running
    variable failures
    if {![eof $channel]} {
        read $channel
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$job: [lindex [split $message \n] end]"
    }
    incr running -1
}

# Each run is one ngspice process, so as many run at once as JOBS allows.
proc loss_study::run {jobs corners names simulate} {
    variable folder
    variable root
    variable running 0
    variable failures {}
    set queue {}
    set labels [dict create]
    foreach {name label text} [loss_study::variants] {
        if {[llength $names] && $name ni $names} {
            continue
        }
        dict set labels $name $label
        if {!$simulate} {
            continue
        }
        set netlist [file join $folder $name sc_biquad.spice]
        loss_study::write_file $netlist $text
        set configuration [file join $folder $name.toml]
        loss_study::write_file $configuration \
            [loss_study::configuration $name [file join build loss_study $name sc_biquad.spice]]
        foreach corner $corners {
            lappend queue $name $corner
        }
    }

    cd $root
    foreach {name corner} $queue {
        while {$running >= $jobs} {
            vwait loss_study::running
        }
        set out [file join $folder $name $corner]
        file delete -force $out
        set command [list signoff sim [file join build loss_study $name.toml] calibrate \
            --schematic --corner $corner --samples 0 --out $out]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list loss_study::finished "$name at $corner" $channel]
        incr running
    }
    while {$running > 0} {
        vwait loss_study::running
    }

    set lines [list "| netlist | corner | f0 error | Q error | gain error | codes K1 K2 K3 |" "|---|---|---|---|---|---|"]
    dict for {name label} $labels {
        foreach corner $corners {
            set logs [glob -nocomplain -directory [file join $folder $name $corner spec calibrate] \
                command.log [file join * command.log]]
            if {[llength $logs] != 1} {
                lappend failures "$name at $corner: [llength $logs] bench logs"
                continue
            }
            if {[catch {loss_study::figures [lindex $logs 0]} figures]} {
                lappend failures $figures
                continue
            }
            dict with figures {
                lappend lines [format "| %s | %s | %+.2f%% | %+.1f%% | %+.2f dB | %s %s %s |" \
                    $label $corner $f0_raw_pct $q_raw_pct $gain_raw_db $k1_code $k2_code $k3_code]
            }
        }
    }
    loss_study::write_file [file join $folder table.md] [join $lines \n]\n
    puts [join $lines \n]
    if {[llength $failures]} {
        error "loss_study: runs failed:\n[join $failures \n]"
    }
}

# value of a netlist capacitor, in F
proc loss_study::farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "loss_study: not a capacitance: \"$text\""
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# Capacitors from a top plate of one integrator to the other integrator's
# top plate or virtual ground. Each keeps at the end of phase 2 a charge set
# by the virtual grounds' residuals, and the top plate's switch then takes
# that charge away from its integrator.
proc loss_study::switched_coupling {path} {
    set result [dict create ta_tb 0.0 ta_vgb 0.0 tb_vga 0.0]
    foreach line [split [loss_study::read_file $path] \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        set key [join [lsort [list [string tolower $first] [string tolower $second]]] _]
        if {[dict exists $result $key]} {
            dict set result $key [expr {[dict get $result $key] + [loss_study::farads $value]}]
        }
    }
    return $result
}

# Loop of the two integrators with the charges that the switched coupling
# takes, where d = eB - eA at the end of phase 2 is fitted as a y[n] + b
# V1[n-1] plus input and offset terms:
#   V1[n] = V1[n-1] + K1 y[n] - cA d[n]
#   (1 + K3) y[n+1] = y[n] - K2 V1[n] + K0 x[n] + cB d[n]
# The state is (y[n], V1[n-1]), and the result is the denominator.
proc loss_study::denominator {ratios a b cA cB} {
    dict with ratios {}
    set lead [expr {1.0 + $K3}]
    set a11 [expr {(1.0 + $cB * $a - $K2 * ($K1 - $cA * $a)) / $lead}]
    set a12 [expr {($cB * $b - $K2 * (1.0 - $cA * $b)) / $lead}]
    set a21 [expr {$K1 - $cA * $a}]
    set a22 [expr {1.0 - $cA * $b}]
    return [dict create b1 [expr {-($a11 + $a22)}] b2 [expr {$a11 * $a22 - $a12 * $a21}]]
}

proc loss_study::q_of {ratios denominator} {
    set coefficients [filter::coefficients $ratios]
    dict set coefficients b1 [dict get $denominator b1]
    dict set coefficients b2 [dict get $denominator b2]
    return [dict get [filter::figures $coefficients] q]
}

# least squares of d on y[n], V1[n-1], x[n] and 1
proc loss_study::regress {d y v x} {
    set rows {}
    foreach yn $y vn $v xn $x {
        lappend rows [list $yn $vn $xn 1.0]
    }
    if {[llength $rows] < 8} {
        error "loss_study: [llength $rows] periods are too few to fit the residuals"
    }
    set solution [math::linearalgebra::leastSquaresSVD $rows $d]
    return [lrange $solution 0 1]
}

# Leak of integrator A from its samples, the fraction of V1 that it loses a
# period, from V1[n] - V1[n-1] = K1 y[n] - leak V1[n-1] plus a constant.
proc loss_study::leak {y v} {
    set rows {}
    set rhs {}
    for {set n 0} {$n < [llength $y] - 1} {incr n} {
        lappend rows [list [lindex $y $n] [lindex $v $n] 1.0]
        lappend rhs [expr {[lindex $v [expr {$n + 1}]] - [lindex $v $n]}]
    }
    if {[llength $rows] < 8} {
        error "loss_study: [llength $rows] periods are too few to fit the leak"
    }
    lassign [math::linearalgebra::leastSquaresSVD $rows $rhs] k1 slope
    return [list $k1 [expr {-$slope}]]
}

# capacitance of TA to every net but VGA, in F
proc loss_study::top_a {path} {
    set sum 0.0
    foreach line [split [loss_study::read_file $path] \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            set pair [list [string tolower $first] [string tolower $second]]
            if {"ta" in $pair && "vga" ni $pair} {
                set sum [expr {$sum + [loss_study::farads $value]}]
            }
        }
    }
    return $sum
}

# One transient at the untrimmed codes on a finished run's deck, read at
# the samples and just before the top-plate switches open in phase 2.
proc loss_study::residual {name corner} {
    variable folder
    set run [file join $folder $name $corner spec calibrate]
    set decks [glob -nocomplain -directory $run calibrate.sp [file join * calibrate.sp]]
    if {[llength $decks] != 1} {
        error "loss_study: no single calibrate deck under $run; run the study first"
    }
    set deck [lindex $decks 0]

    # the netlist that this run simulated, which a later study may have
    # written again from another layout
    set netlist [file join [file dirname $deck] cells.spice]
    set coupling [loss_study::switched_coupling $netlist]
    set header [file join [file dirname $deck] header.spice]
    set banks [biquad_netlist::banks [biquad_netlist::mims $netlist sc_biquad] [biquad_netlist::model $header]]

    set samples [fit::burst]
    set count [llength $samples]
    # ngspice writes its model notes where it starts, so it starts in the run
    set here [pwd]
    cd [file dirname $deck]
    set channel [calibrate::start $deck]
    cd $here
    set stop [format %.4e [expr {[biquad_deck::sample_time [expr {$count - 1}]] + 60.0e-9}]]
    set commands [list "tran $calibrate::step $stop 0 $calibrate::max_step"]
    for {set n 0} {$n < $count} {incr n} {
        set sample [format %.7e [biquad_deck::sample_time $n]]
        set late [format %.7e [expr {$n * $biquad_deck::period + $loss_study::top_release}]]
        foreach {label node time} [list x vin $sample y vout $sample v vlp $sample \
                ea xdut.vga $late eb xdut.vgb $late] {
            lappend commands "meas tran ${label}_$n find v($node) at=$time"
        }
    }
    set output [calibrate::send $channel $commands]
    calibrate::stop $channel
    calibrate::refuse_failures $output "the residual transient"
    foreach label {x y v ea eb} {
        set $label {}
        for {set n 0} {$n < $count} {incr n} {
            if {![regexp -line "^${label}_$n\\s+=\\s+(\\S+)" $output -> value]} {
                error "loss_study: ngspice gave no ${label}_$n"
            }
            lappend $label [expr {$value - $biquad_deck::vcm}]
        }
    }

    # d[n] belongs to period n, whose phase 2 follows the sample y[n]
    set d [lmap first $ea second $eb {expr {$second - $first}}]
    set last [expr {$count - 2}]
    lassign [loss_study::regress [lrange $d 0 $last] [lrange $y 0 $last] [lrange $v 1 end] \
        [lrange $x 0 $last]] a b

    set ca [dict get $banks CA]
    set cb [dict get $banks CB]
    dict with coupling {}
    set cA [expr {($ta_tb + $ta_vgb) / $ca}]
    set cB [expr {($ta_tb + $tb_vga) / $cb}]
    set ratios $filter::ideal
    set with [loss_study::q_of $ratios [loss_study::denominator $ratios $a $b $cA $cB]]
    set without [loss_study::q_of $ratios [loss_study::denominator $ratios $a $b 0.0 0.0]]

    # VGA left unsettled when TA is released, against V1[n], which the
    # K1 branch and the other capacitors of TA keep and lose in phase 1
    set first $fit::first
    lassign [loss_study::regress [lrange $ea $first $last] [lrange $v [expr {$first + 1}] end] \
        [lrange $y $first $last] [lrange $x $first $last]] kappa
    set k1 [dict get [trim_solver::ratios $banks $biquad_deck::untrimmed] K1]
    set predicted [expr {-$kappa * ($k1 + [loss_study::top_a $netlist] / $ca)}]
    set fitted [lindex [loss_study::leak [lrange $y $first end] [lrange $v $first end]] 1]

    set spread [expr {1000.0 * ([tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d])}]
    set lines [list \
        [format "coupling_ff = %.2f %.2f %.2f (ta-tb, ta-vgb, tb-vga)" \
            [expr {$ta_tb * 1e15}] [expr {$ta_vgb * 1e15}] [expr {$tb_vga * 1e15}]] \
        [format "residual_span_mv = %.3f" $spread] \
        [format "fit_a = %.5g" $a] [format "fit_b = %.5g" $b] \
        [format "coupling_ratio = %.5g %.5g (cA, cB)" $cA $cB] \
        [format "q_change_pct = %.2f" [expr {100.0 * ($with / $without - 1.0)}]] \
        [format "vga_per_v1 = %.5f" $kappa] \
        [format "leak_predicted_pct = %.3f" [expr {100.0 * $predicted}]] \
        [format "leak_fitted_pct = %.3f" [expr {100.0 * $fitted}]]]
    puts [join $lines \n]
    return [expr {100.0 * ($with / $without - 1.0)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 4}]
    set corners [expr {[info exists env(CORNERS)] ? $env(CORNERS) : {tt ss_hot ff_hot}}]
    set names [expr {[info exists env(VARIANTS)] ? $env(VARIANTS) : {}}]
    set simulate [expr {[lindex $argv 0] ne "table"}]
    if {[lindex $argv 0] ne "residual" && [catch {loss_study::run $jobs $corners $names $simulate} message]} {
        puts stderr $message
        exit 1
    }
    if {$simulate && ($names eq "" || "whole" in $names)} {
        foreach corner $corners {
            puts "\nswitched coupling of the whole block at $corner"
            if {[catch {loss_study::residual whole $corner} message]} {
                puts stderr $message
                exit 1
            }
        }
    }
}
