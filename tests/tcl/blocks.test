package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rules.tcl]
source [file join $root lib helpers.tcl]
source [file join $root lib guard_ring.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

proc placed {transform} {
    dict create cell labelled x 10 y 20 transform $transform
}

# Runs a script in a scratch project folder whose build/mag holds the
# labelled cell of tests/cases/blocks, as a block script finds its cells.
proc in_project {script} {
    set folder [makeDirectory blocks]
    file mkdir [file join $folder build mag]
    file copy -force [file join $::root tests cases blocks labelled.mag] [file join $folder build mag]
    set here [pwd]
    cd $folder
    catch {uplevel 1 $script} result options
    cd $here
    return -options $options $result
}

test placed-point-each-transform {a point at (1, 2) of a cell placed at (10, 20), in each transform} -body {
    lmap transform {"" v h 180} {helpers::placed_point [placed $transform] 1 2}
} -result {{11 22} {11 18} {9 22} {9 18}}

test placed-point-other-transform {a transform that the blocks do not use fails} -body {
    helpers::placed_point [placed 90] 1 2
} -returnCodes error -result {helpers: transform "90" is not one of v h 180}

# The label lies at x -1 to -0.5 um and y 0.5 to 0.76 um in the cell.
test placed-port-upside-down {a label of a cell placed upside down, in the parent} -body {
    in_project {helpers::placed_port [placed v] IN}
} -result {metal2 9.000 19.240 9.500 19.500}

test placed-port-mirrored {a label of a cell mirrored left to right, in the parent} -body {
    in_project {helpers::placed_port [placed h] IN}
} -result {metal2 10.500 20.500 11.000 20.760}

test placed-port-missing {a port that the cell does not label fails} -body {
    in_project {helpers::placed_port [placed ""] OUT}
} -returnCodes error -result {helpers: labelled has no port OUT}

test ring-file-written {the declared rings are written one a line} -body {
    in_project {
        set guard_ring::declared {{VSS ptap 0 0 6 4 0.41 0.5} {VDD ntap 1 1 2 2 0.41 0.5}}
        guard_ring::write block
        set channel [open build/rings/block.rings]
        set text [read $channel]
        close $channel
        set text
    }
} -cleanup {
    set guard_ring::declared {}
} -result "VSS ptap 0 0 6 4 0.41 0.5\nVDD ntap 1 1 2 2 0.41 0.5\n"

test ring-file-stale {a cell that declares no ring leaves no ring file, not an old one} -body {
    in_project {
        file mkdir build/rings
        set channel [open build/rings/block.rings w]
        puts $channel "VSS ptap 0 0 6 4 0.41 0.5"
        close $channel
        set guard_ring::declared {}
        guard_ring::write block
        file exists build/rings/block.rings
    }
} -result 0

cleanupTests
