# Writes samples_tt.csv and samples_tt_phase2.csv beside this script from
# the calibrate transient at the untrimmed codes. The second file holds
# VOUT and VLP read at the phase-2 edge against the input of the phase-1
# edge, as a bench would see them that read the outputs at the wrong edge
# and took the input from its stimulus. Arguments: a typical header and
# the biquad's netlist, as signoff gives them to the calibrate bench.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. bench calibrate.tcl]
lassign $argv header netlist
set folder [file join [file dirname [file dirname [file dirname $here]]] build tests write_samples]
file mkdir $folder
set samples [fit::burst]
set deck [file join $folder calibrate.sp]
biquad_deck::write $deck $header $netlist 1.8 1e-5 $biquad_deck::untrimmed $samples $calibrate::options

foreach {name offset} {samples_tt.csv 48.0e-9 samples_tt_phase2.csv 98.0e-9} {
    set biquad_deck::sample_offset $offset
    set channel [calibrate::start $deck]
    calibrate::transient $channel $biquad_deck::untrimmed $samples 1.8 [file join $here $name]
    calibrate::stop $channel
}

# input of the phase-1 edge
set first [fit::read_samples [file join $here samples_tt.csv]]
set second [fit::read_samples [file join $here samples_tt_phase2.csv]]
set lines [list $fit::header]
foreach period [dict get $first period] x [dict get $first x] y [dict get $second y] v [dict get $second v] {
    lappend lines [format %d,%e,%e,%e $period $x $y $v]
}
set channel [open [file join $here samples_tt_phase2.csv] w]
puts $channel [join $lines \n]
close $channel
