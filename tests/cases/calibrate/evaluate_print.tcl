source [file join [file dirname [info script]] .. .. .. bench calibrate.tcl]
set result [calibrate::evaluate [lindex $argv 0]]
foreach key {f0_pct q_pct gain_db} {
    puts "$key = [format %.9g [dict get $result $key]]"
}
