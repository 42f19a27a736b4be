namespace eval ngspice {}

# ignored initial conditions
# ngspice answers an .ic or .nodeset on a node that does not exist with a
# warning and runs on from the operating point, so a command bench passes
# its output here and fails on any such node.
proc ngspice::refuse_ignored_nodes {output} {
    set ignored [lmap {- kind node} [regexp -all -inline -line \
        {^Warning : (IC|Nodeset) on non-existent node - (\S+), ignored} $output] {
        string cat [string tolower $kind] " " $node
    }]
    if {[llength $ignored]} {
        error "ngspice: ignored a setting on a node that does not exist: [join $ignored {, }]"
    }
}
