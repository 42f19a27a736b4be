# The calibrate bench at the reference settings of its settings study,
# reltol 1e-5 and a largest step of 0.1 ns, for the offset test.
source [file join [file dirname [info script]] .. .. .. bench calibrate.tcl]
set calibrate::options "method=gear reltol=1e-5 chgtol=1e-16"
set calibrate::max_step 0.1n
if {[catch calibrate::run message]} {
    puts stderr $message
    exit 1
}
