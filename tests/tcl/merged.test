package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib merged.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# Draws the case of tests/cases/merged in a scratch project folder and runs
# the merged extraction on it there.
proc extract_case {} {
    set folder [makeDirectory merged]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    file mkdir [file join $folder build gds] [file join $folder lib]
    file copy [file join $::root tests cases merged parallel.spice] [file join $folder lib]
    set here [pwd]
    cd $folder
    try {
        exec {*}$::magic [file join $::root tests cases merged parallel.tcl] >& draw.log
        exec env CELL=parallel {*}$::magic [file join $::root lib extract_merged.tcl] >& extract.log
        set channel [open build/merged/parallel.spice]
        set text [read $channel]
        close $channel
    } finally {
        cd $here
    }
    return $text
}

proc device_lines {text} {
    lmap line [split $text \n] {
        if {![string match X* $line]} continue
        set line
    }
}

test mult-beside-m {a kit FET with M=3 gets mult=3} -body {
    merged::add_mult "X0 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=3" 4
} -result {X0 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=3 mult=3}

test mult-without-m {a kit FET without M is left as it is} -body {
    merged::add_mult "X1 D G S B sky130_fd_pr__pfet_01v8_lvt w=7 l=0.6" 5
} -result {X1 D G S B sky130_fd_pr__pfet_01v8_lvt w=7 l=0.6}

test mult-on-mim {a MIM with M gets mult too} -body {
    merged::add_mult "X2 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=3 w=3 M=24" 6
} -result {X2 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=3 w=3 M=24 mult=24}

test mult-once {a line that carries mult already gets no second one} -body {
    merged::add_mult "X3 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=4 mult=4" 7
} -result {X3 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=4 mult=4}

test mult-differs {a line whose mult is not its M fails} -body {
    merged::add_mult "X3 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=4 mult=2" 7
} -returnCodes error -result {line 7: mult is not M in "X3 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=4 mult=2"}

test rewrite-numbers-kept {a value is written as Magic wrote it} -body {
    merged::rewrite ".subckt a D S\nC0 D 010 5.00e-15\n.ends\n" a {D S}
} -result ".subckt a D S\nC0 D 010 5.00e-15\n.ends\n"

test mult-lower-case {a lower-case m counts as M} -body {
    merged::add_mult "x4 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 m=2" 8
} -result {x4 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 m=2 mult=2}

test mult-parasitic {a parasitic capacitor is left as it is} -body {
    merged::add_mult "C7 D B 1.1248f" 9
} -result {C7 D B 1.1248f}

test mult-bare-word {a word without a value among the parameters fails with its line number} -body {
    merged::add_mult "X5 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=3 stray" 12
} -returnCodes error -result {line 12: cannot parse "stray" in "X5 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=3 stray"}

test mult-count-not-number {an M that is not a device count fails with its line number} -body {
    merged::add_mult "X6 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=2.5" 13
} -returnCodes error -result {line 13: M is not a device count in "X6 D G S B sky130_fd_pr__nfet_01v8 w=7 l=1 M=2.5"}

test mult-short-line {a device line with no nodes fails with its line number} -body {
    merged::add_mult "X7 sky130_fd_pr__nfet_01v8 M=3" 14
} -returnCodes error -result {line 14: cannot parse the device line "X7 sky130_fd_pr__nfet_01v8 M=3"}

test mult-twice {a parameter given twice fails} -body {
    merged::add_mult "X8 D G S B sky130_fd_pr__nfet_01v8 M=3 w=7 M=2" 15
} -returnCodes error -result {line 15: m is given twice in "X8 D G S B sky130_fd_pr__nfet_01v8 M=3 w=7 M=2"}

test mult-own-subcircuit {M on a subcircuit that is not the kit's fails} -body {
    merged::add_mult "X9 A B CK CKB VDD VSS tg_n5_p5_l0p15_f1 M=2" 16
} -returnCodes error -result {line 16: M on tg_n5_p5_l0p15_f1, which is not a kit device}

test rewrite-order-and-name {the subcircuit takes the cell's name and the schematic's port order} -body {
    merged::rewrite ".subckt flat_copy OUT VDD IN\nX0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 M=2\n.ends\n" pmos {VDD IN OUT}
} -result ".subckt pmos VDD IN OUT\nX0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 M=2 mult=2\n.ends\n"

test rewrite-substrate {Magic's floating substrate becomes ground} -body {
    merged::rewrite ".subckt a D S\nX0 D D S VSUBS sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 D VSUBS 1f\n.ends\n" a {D S}
} -result ".subckt a D S\nX0 D D S 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 D 0 1f\n.ends\n"

test rewrite-continuation {a continued device line is joined before mult is added} -body {
    merged::rewrite ".subckt a D S\nX0 D D S S sky130_fd_pr__nfet_01v8\n+ w=1 l=1 M=2\n.ends\n" a {D S}
} -result ".subckt a D S\nX0 D D S S sky130_fd_pr__nfet_01v8 w=1 l=1 M=2 mult=2\n.ends\n"

test rewrite-garbled-line-number {a garbled line is reported with its number in the file} -body {
    merged::rewrite ".subckt a D S\n\nC0 D S 1f\nX0 D D S S sky130_fd_pr__nfet_01v8 w=1 l=1 M=x\n.ends\n" a {D S}
} -returnCodes error -result {line 4: M is not a device count in "X0 D D S S sky130_fd_pr__nfet_01v8 w=1 l=1 M=x"}

test rewrite-capacitor-order {parasitic capacitors come out sorted and numbered again, whichever order Magic wrote} -body {
    set first [merged::rewrite ".subckt a D S\nX0 D D S S sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 S 0 2f\nC1 D S 1f \$ **FLOATING\nC2 D 0 3f\n.ends\n" a {D S}]
    set second [merged::rewrite ".subckt a D S\nX0 D D S S sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 D 0 3f\nC1 S 0 2f\nC2 D S 1f \$ **FLOATING\n.ends\n" a {D S}]
    list [expr {$first eq $second}] $first
} -result [list 1 ".subckt a D S\nX0 D D S S sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 D 0 3f\nC1 D S 1f \$ **FLOATING\nC2 S 0 2f\n.ends\n"]

test rewrite-capacitor-same-nodes {two capacitors on one node pair are ordered by value text} -body {
    merged::rewrite ".subckt a D S\nC0 D S 2f\nC1 D S 1f\n.ends\n" a {D S}
} -result ".subckt a D S\nC0 D S 1f\nC1 D S 2f\n.ends\n"

test rewrite-capacitor-garbled {a capacitor line without a value fails with its line number} -body {
    merged::rewrite ".subckt a D S\nC0 D S\n.ends\n" a {D S}
} -returnCodes error -result {line 2: cannot parse the capacitor line "C0 D S"}

test rewrite-capacitor-after-end {capacitor lines after the last .ends fail} -body {
    merged::rewrite ".subckt a D S\n.ends\nC0 D S 1f\n" a {D S}
} -returnCodes error -result {merged: 1 capacitor lines follow no .ends}

test rewrite-ports-differ {a layout whose ports are not the schematic's fails} -body {
    merged::rewrite ".subckt flat_copy OUT VDD\n.ends\n" pmos {VDD IN OUT}
} -returnCodes error -result {line 1: the layout's ports "OUT VDD" are not the schematic's "VDD IN OUT"}

test rewrite-no-subcircuit {a netlist without a subcircuit line fails} -body {
    merged::rewrite "X0 D D S S sky130_fd_pr__nfet_01v8 w=1 l=1\n" a {D S}
} -returnCodes error -result {merged: the netlist holds 0 subcircuit lines, not one}

test rewrite-empty {an empty netlist fails} -body {
    merged::rewrite "" a {D S}
} -returnCodes error -result {merged: the netlist holds 0 subcircuit lines, not one}

test rewrite-leading-continuation {a continuation line that opens the netlist fails} -body {
    merged::rewrite "+ w=1\n.subckt a D S\n.ends\n" a {D S}
} -returnCodes error -result {line 1: a continuation line opens the netlist}

test schematic-ports {the ports come from the schematic that holds the cell} -body {
    merged::schematic_ports ota [list [file join $root lib transistor.spice] [file join $root blocks ota ota.spice]]
} -result {VDD VSS INP INN OUT VGP VGN CBP CBN}

test schematic-missing {a cell that no schematic holds fails} -body {
    merged::schematic_ports nokit_cell [list [file join $root lib transistor.spice]]
} -returnCodes error -result {merged: no schematic holds a subcircuit nokit_cell}

test schematic-unreadable {a schematic file that does not exist fails} -body {
    merged::schematic_ports ota [list [file join $root lib no_such.spice]]
} -returnCodes error -match glob -result {couldn't open *no_such.spice*}

test magic-merge-three {three parallel nfets give one line with M=3 and mult=3, and one with another drain stays apart} -body {
    device_lines [extract_case]
} -result {{X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.675 pd=3.35 as=0.675 ps=3.35 w=1 l=0.15 M=3 mult=3} {X1 D2 G S B sky130_fd_pr__nfet_01v8 ad=0.675 pd=3.35 as=0.675 ps=3.35 w=1 l=0.15}}

# Magic's order of parasitic capacitors changed in each of four extractions
# of this cell before they were sorted.
test magic-twice-same-bytes {two merged extractions of one drawn cell give the same bytes} -body {
    set cell tg_n5_p5_l0p15_f1_inv
    set gds [file join $root build gds $cell.gds]
    if {![file exists $gds]} {
        error "$gds is missing: make cells first"
    }
    set folder [makeDirectory twice]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    file mkdir [file join $folder build gds] [file join $folder lib]
    file copy $gds [file join $folder build gds]
    file copy [file join $root lib transmission_gate.spice] [file join $folder lib]
    set here [pwd]
    cd $folder
    set texts {}
    try {
        foreach run {1 2} {
            exec env CELL=$cell {*}$::magic [file join $::root lib extract_merged.tcl] >& extract$run.log
            set channel [open build/merged/$cell.spice]
            lappend texts [read $channel]
            close $channel
        }
    } finally {
        cd $here
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[regexp -all -line {^C} [lindex $texts 0]] > 0}]
} -result {1 1}

cleanupTests
