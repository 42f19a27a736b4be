package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root build tests offset_start]

# header of the typical corner, as signoff writes it
proc write_header {path} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {
        "* tt"
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        lappend lines ".include [file join $models $file]"
    }
    lappend lines ".option seed=1" ".temp 27" ".param vdd=1.8" ".param ibias=1e-05"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the biquad with its includes made absolute, and optionally a source in
# series with the non-inverting input of OTA A
proc write_netlist {path offset} {
    set source [file join $::root blocks sc_biquad sc_biquad.spice]
    set channel [open $source]
    set text [read $channel]
    close $channel
    set text [regsub -all -line {^\.include (\S+)} $text ".include [file join [file dirname $source] \\1]"]
    if {$offset ne ""} {
        set count [regsub -line {^xota_a VDD VSS VCM } $text "voffset vcm_offset VCM $offset\nxota_a VDD VSS vcm_offset " text]
        if {$count != 1} {
            error "no instance xota_a to offset"
        }
    }
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc figures {output} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# Both runs of a case go side by side, each a calibrate bench with its own
# folder, and the shifts of the trimmed figures are returned in percent.
proc offset_shifts {case script} {
    set base [file join $::folder $case]
    file delete -force $base
    set channels {}
    foreach {name offset} {clean "" offset 2m} {
        set run [file join $base $name]
        file mkdir $run
        write_header [file join $run header.spice]
        write_netlist [file join $run sc_biquad.spice] $offset
        set ::env(SIGNOFF_HEADER) [file join $run header.spice]
        set ::env(SIGNOFF_NETLIST) [file join $run sc_biquad.spice]
        set ::env(SIGNOFF_DIR) $run
        set ::env(SIGNOFF_VDD) 1.8
        set ::env(SIGNOFF_IBIAS) 1e-5
        dict set channels $name [open "|tclsh [list $script] 2>@1" r]
    }
    set runs [dict create]
    dict for {name channel} $channels {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            error "the $name calibrate run failed: $output $message"
        }
        dict set runs $name [figures $output]
    }
    set clean [dict get $runs clean]
    set offset [dict get $runs offset]
    foreach key {k1_code k2_code k3_code ringing_out_mv offset_out_mv} {
        puts "$case $key: clean [dict get $clean $key], offset [dict get $offset $key]"
    }
    set shifts [dict create \
        f0 [expr {100.0 * ((100.0 + [dict get $offset f0_pct]) / (100.0 + [dict get $clean f0_pct]) - 1.0)}] \
        q [expr {100.0 * ((100.0 + [dict get $offset q_pct]) / (100.0 + [dict get $clean q_pct]) - 1.0)}] \
        gain [expr {100.0 * (10.0 ** (([dict get $offset gain_db] - [dict get $clean gain_db]) / 20.0) - 1.0)}]]
    dict for {key value} $shifts {
        puts [format "%s %s shift = %.3f%%" $case $key $value]
    }
    return $shifts
}

test offset-start {a 2 mV offset at OTA A moves the trimmed f0, Q and peak gain by less than 0.1%} -body {
    set shifts [offset_shifts bench [file join $root bench calibrate.tcl]]
    lmap key {f0 q gain} {expr {abs([dict get $shifts $key]) < 0.1}}
} -result {1 1 1}

# The same at the reference settings of the settings study, which
# separates the fit's answer to the offset from the simulator's error.
test offset-start-reference {the same at reltol 1e-5 and a 0.1 ns step} -body {
    set shifts [offset_shifts reference [file join $root tests cases calibrate calibrate_reference.tcl]]
    lmap key {f0 q gain} {expr {abs([dict get $shifts $key]) < 0.1}}
} -result {1 1 1}

cleanupTests
