source [file join [file dirname [file normalize [info script]]] merged.tcl]

set cell $env(CELL)
set root [pwd]
set work [file join $root build merged $cell]
set schematics [concat [glob -nocomplain lib/*.spice] [glob -nocomplain blocks/*/*.spice]]

if {[catch {
    set ports [merged::schematic_ports $cell $schematics]

    # flat copy of the written layout
    crashbackups stop
    drc off
    gds read build/gds/$cell.gds
    if {[cellname list exists $cell] eq 0} {
        error "merged: build/gds/$cell.gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    # extraction as signoff's c setting, parallel devices merged
    file delete -force $work
    file mkdir $work
    cd $work
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice -o raw.spice
    cd $root

    # mult and port order
    set channel [open [file join $work raw.spice]]
    set text [read $channel]
    close $channel
    set netlist [merged::rewrite $text $cell $ports]
    set channel [open build/merged/$cell.spice w]
    puts $channel "* flat extraction of $cell with parallel devices merged, written by lib/extract_merged.tcl"
    puts -nonewline $channel $netlist
    close $channel
} problem]} {
    cd $root
    file delete -force build/merged/$cell.spice
    puts stderr "extract_merged: $cell: $problem"
    exit 1
}
quit -noprompt
