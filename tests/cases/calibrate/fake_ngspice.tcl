# Answers the calibrate bench as ngspice -p would, for the bench's tests.
# FAKE_NGSPICE_MODE picks the answer, and every command received is
# written to FAKE_NGSPICE_LOG.
set mode $env(FAKE_NGSPICE_MODE)
set log [open $env(FAKE_NGSPICE_LOG) w]
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    puts $log $line
    flush $log
    if {$line eq "quit"} {
        break
    }
    if {$mode eq "load" && [string match "set num_threads*" $line]} {
        puts "Error on line 12 or its substitute:"
    }
    if {[regexp {^echo (.*)$} $line -> text]} {
        puts $text
    } elseif {[string match tran* $line]} {
        switch $mode {
            timestep {puts "doAnalyses: TRAN:  Timestep too small; time = 1e-06"}
            ignored {puts "Warning : IC on non-existent node - xdut.vga, ignored"}
            crash {exit 1}
        }
    } elseif {[regexp {^meas tran (\w)_(\d+) find} $line -> name n]} {
        if {$mode eq "missing" && "${name}_$n" eq "y_5"} {
            puts "meas tran y_5 failed!"
            continue
        }
        set value [format %e [expr {0.55 + 0.001 * sin($n + [string first $name xyv])}]]
        if {$mode eq "nan" && "${name}_$n" eq "v_3"} {
            set value nan
        }
        puts [format "%-20s=  %s" ${name}_$n $value]
    }
}
close $log
