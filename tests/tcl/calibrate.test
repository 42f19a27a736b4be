package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases calibrate]
source [file join $root bench calibrate.tcl]
set calibrate::simulator "tclsh [file join $cases fake_ngspice.tcl]"
set folder [makeDirectory calibrate_runs]
set samples [fit::burst]

proc run {mode {codes {K1 16 K2 32 K3 4}}} {
    set ::env(FAKE_NGSPICE_MODE) $mode
    set ::env(FAKE_NGSPICE_LOG) [file join $::folder $mode.log]
    set channel [calibrate::start [file join $::folder deck.sp]]
    set code [catch {calibrate::transient $channel $codes $::samples 1.8 [file join $::folder $mode.csv]} result]
    calibrate::stop $channel
    return -code $code $result
}

proc received {mode} {
    set channel [open [file join $::folder $mode.log]]
    set text [read $channel]
    close $channel
    return $text
}

test samples-file {every sample of the run lands in the samples file} -body {
    run good
    set read [fit::read_samples [file join $folder good.csv]]
    list [llength [dict get $read x]] [expr {abs([lindex [dict get $read y] 5] - (0.55 + 0.001 * sin(6)))} < 1e-6]
} -result {40 1}

# code 37 is 100101 in binary
test codes-to-sources {the trim sources follow the bits of each code} -body {
    run good {K1 1 K2 37 K3 8}
    set text [received good]
    lmap source {vk1t0 vk1t1 vk2t0 vk2t1 vk2t2 vk2t5 vk3t3 vk3t0 vk1t0b vk1t1b vk2t1b vk2t5b vk3t0b} {
        regexp -line "^alter $source dc = (\\S+)$" $text -> level
        set level
    }
} -result {1.8 0 1.8 0 1.8 1.8 1.8 0 0 1.8 1.8 0 1.8}

test one-thread {the ngspice session runs on one thread} -body {
    run good
    string match "set num_threads=1*" [received good]
} -result 1

test missing-sample {a measure that ngspice could not make fails} -body {
    run missing
} -returnCodes error -result {calibrate: ngspice gave no sample y_5 at 16 32 4}

test failed-transient {a transient that stops on its time step fails} -body {
    run timestep
} -returnCodes error -match glob -result {calibrate: the transient at 16 32 4 failed: *Timestep too small*}

test ignored-node {an .ic on a node that does not exist fails} -body {
    run ignored
} -returnCodes error -result {ngspice: ignored a setting on a node that does not exist: ic xdut.vga}

test nan-sample {a nan sample is written and refused by the fit's reader} -body {
    run nan
    fit::read_samples [file join $folder nan.csv]
} -returnCodes error -match glob -result {fit: *nan.csv line 5: vlp is not finite: "nan"}

test load-error {a deck that ngspice cannot load fails before any transient} -body {
    set ::env(FAKE_NGSPICE_MODE) load
    set ::env(FAKE_NGSPICE_LOG) [file join $::folder load.log]
    calibrate::start [file join $::folder deck.sp]
} -returnCodes error -match glob -result {calibrate: loading *deck.sp failed: Error on line 12*}

test ended-early {ngspice that ends before answering fails} -body {
    run crash
} -returnCodes error -match glob -result {calibrate: ngspice ended before answering*}

test evaluate-ngspice {figures of one ngspice run at tt on the schematic} -body {
    set result [calibrate::evaluate [file join $cases samples_tt.csv]]
    foreach key {f0_pct q_pct gain_db ringing_out_mv ringing_lp_mv} {
        puts [format "%s = %.4f" $key [dict get $result $key]]
    }
    list [expr {abs([dict get $result f0_pct]) < 1.0}] [expr {abs([dict get $result q_pct]) < 10.0}] \
        [expr {[dict get $result order2 ratio] > 1e-9}] [expr {[dict get $result order4 ratio] > 1e-9}]
} -result {1 1 1 1}

test environment-missing {a run without the signoff header fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    calibrate::environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {calibrate: SIGNOFF_HEADER is not set}

cleanupTests
