package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rules.tcl]
source [file join $root lib helpers.tcl]
source [file join $root lib guard_ring.tcl]

proc gaps {points} {
    set gaps {}
    set count [llength $points]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $points $k] x0 y0
        lassign [lindex $points [expr {($k + 1) % $count}]] x1 y1
        lappend gaps [expr {hypot($x1 - $x0, $y1 - $y0)}]
    }
    return [lsort -real $gaps]
}

test name-from-parameters {a p ring and an n ring are two cells} -body {
    list [guard_ring::name [guard_ring::check {tap p}]] \
        [guard_ring::name [guard_ring::check {tap n width 10.5 height 2 pitch 0.75}]]
} -result {ring_p_w6_h4_p0p5 ring_n_w10p5_h2_p0p75}

test unknown-tap {a tap other than p or n fails} -body {
    guard_ring::check {tap x}
} -returnCodes error -result {guard_ring: parameter "tap" is "x", not p or n}

test pitch-under-least {a pitch just under 0.5 um fails} -body {
    guard_ring::check {pitch 0.495}
} -returnCodes error -result {guard_ring: parameter "pitch" = 0.495 is outside 0.5 to 10}

test width-under-least {an inner width just under 1 um fails} -body {
    guard_ring::check {width 0.995}
} -returnCodes error -result {guard_ring: parameter "width" = 0.995 is outside 1 to 500}

test off-grid {a height off the 5 nm grid fails} -body {
    guard_ring::check {height 4.002}
} -returnCodes error -result {guard_ring: parameter "height" = 4.002 is off the 0.005 um grid}

test garbled-list {a parameter list of odd length fails} -body {
    guard_ring::check {tap}
} -returnCodes error -match glob -result {guard_ring: garbled parameter list *}

# The contacts must stay within the pitch and keep the licon and mcon
# spacing (0.17 um and 0.19 um between 0.17 um squares) on every side.
test contact-spacing {neighbouring contacts lie between 0.36 um and the pitch apart} -body {
    set bad {}
    foreach pitch {0.5 0.6 1.0} {
        foreach width {1 1.005 1.3 2.2 6 17.35} {
            foreach height {1 1.5 4} {
                set gaps [gaps [guard_ring::contacts 0 0 $width $height $pitch]]
                if {[lindex $gaps 0] < 0.36 - 1e-9 || [lindex $gaps end] > $pitch + 1e-9} {
                    lappend bad [list $pitch $width $height [lindex $gaps 0] [lindex $gaps end]]
                }
            }
        }
    }
    set bad
} -result {}

test contact-corners {every corner of the centre line holds a contact} -body {
    set points [guard_ring::contacts 0 0 6 4 0.5]
    lmap corner {{-0.205 -0.205} {6.205 -0.205} {6.205 4.205} {-0.205 4.205}} {
        expr {[lsearch -exact $points [lmap value $corner {helpers::snap $value}]] >= 0}
    }
} -result {1 1 1 1}

test contact-count {a 6 um by 4 um ring at 0.5 um has the hand-counted contacts} -body {
    # sides of 6.41 um and 4.41 um need 13 and 9 steps of at most 0.495 um
    llength [guard_ring::contacts 0 0 6 4 0.5]
} -result 44

cleanupTests
