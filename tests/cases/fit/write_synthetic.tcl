set here [file dirname [info script]]
source [file join $here .. .. .. bench fit.tcl]
source [file join $here sequences.tcl]

# ideal samples with 10 uV of sample error
set samples [sequences::ideal]
set count [llength [dict get $samples x]]
set y [sequences::add [dict get $samples y] [sequences::gaussian 24680 $count 10.0e-6]]
set v [sequences::add [dict get $samples v] [sequences::gaussian 13579 $count 10.0e-6]]

set channel [open [file join $here samples_synthetic.csv] w]
puts $channel $fit::header
set period 0
foreach x [dict get $samples x] vout $y vlp $v {
    puts $channel [format %d,%.10g,%.10g,%.10g $period $x $vout $vlp]
    incr period
}
close $channel
