package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench ngspice.tcl]

proc run_case {name} {
    exec ngspice -b [file join $::root tests cases ngspice $name] 2>@1
}

test ignored-nodes-fail {an .ic and a .nodeset on missing nodes of a real run both fail the bench} -body {
    ngspice::refuse_ignored_nodes [run_case ignored_nodes.sp]
} -returnCodes error -result {ngspice: ignored a setting on a node that does not exist: ic x1.gone, nodeset nowhere}

test kept-nodes-pass {a run whose .ic nodes all exist passes} -body {
    ngspice::refuse_ignored_nodes [run_case kept_nodes.sp]
} -result {}

cleanupTests
