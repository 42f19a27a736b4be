set library [file dirname [file normalize [info script]]]
foreach file {rules.tcl helpers.tcl transmission_gate.tcl trim_bit.tcl capacitor_array.tcl guard_ring.tcl units.tcl differential_pair.tcl cascode_mirror.tcl transistor.tcl cells.tcl} {
    source [file join $library $file]
}
