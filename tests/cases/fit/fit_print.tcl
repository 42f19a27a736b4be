source [file join [file dirname [info script]] .. .. .. bench fit.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh fit_print.tcl SAMPLES"
    exit 2
}
if {[catch {
    set samples [fit::read_samples [lindex $argv 0]]
    set result [fit::order2 [dict get $samples x] [dict get $samples y] [dict get $samples v] $fit::first]
} message]} {
    puts stderr $message
    exit 2
}
puts "first = $fit::first"
dict for {name value} $result {
    puts "$name = [format %.17g $value]"
}
