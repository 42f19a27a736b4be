# Every generated cell, as a generator and its parameters. The cell's name
# comes from the generator's name procedure, so two sizes are two cells.
set cells {}

# transmission gates
lappend cells {transmission_gate {wn 20 wp 20 l 0.15 nf 4}}
lappend cells {transmission_gate {wn 10 wp 10 l 0.15 nf 2}}
lappend cells {transmission_gate {wn 5 wp 5 l 0.15 nf 1 inverter 1}}

# trim bits, one a bank bit: in the biquad schematic 1 um serves the groups
# of 1 to 8 Ct, 2 um those of 16 Ct, 4 um those of 32 and 64 Ct, whose
# hold nfet is wider
lappend cells {trim_bit {wn 1 wp 1 wh 0.42 l 0.15}}
lappend cells {trim_bit {wn 2 wp 2 wh 0.42 l 0.15}}
lappend cells {trim_bit {wn 4 wp 4 wh 1.2 l 0.15}}

# capacitor arrays
lappend cells {capacitor_array {groups {CA 4 CB 4} banks {CB {2 1}}}}
lappend cells {capacitor_array {groups {CA 50 CB 117 K1 24 K2 52 K3 2 K0 2} banks {K1 {5 1} K2 {6 2} K3 {4 1}} fixed {K0 3}}}

# differential pairs
lappend cells {differential_pair {type pfet_01v8_lvt w 7 l 0.6 fingers 56 pattern ABBA dummies 2}}
lappend cells {differential_pair {type nfet_01v8 w 4 l 1 fingers 8 pattern ABBA dummies 2}}

# cascoded mirrors, for the OTA's folding sinks, tail source and load, and
# for the bias network's n and p reference mirrors
lappend cells {cascode_mirror {type nfet_01v8 w 7 l 1 ctype nfet_01v8_lvt cw 7 cl 1 input {0 0} outputs {{6 2} {6 2}} taps 1}}
lappend cells {cascode_mirror {type pfet_01v8 w 7 l 0.5 ctype pfet_01v8 cw 7 cl 0.5 input {0 0} outputs {{18 18}}}}
lappend cells {cascode_mirror {type pfet_01v8 w 7 l 0.35 ctype pfet_01v8 cw 7 cl 0.5 input {1 3} outputs {{1 3}}}}
lappend cells {cascode_mirror {type nfet_01v8 w 7 l 1 ctype nfet_01v8_lvt cw 7 cl 1 input {1 2} outputs {{1 2} {1 2}}}}
lappend cells {cascode_mirror {type pfet_01v8 w 7 l 0.5 ctype pfet_01v8 cw 7 cl 0.5 input {2 2} outputs {{2 2}}}}

# single transistors, for the bias network's diodes, decoupling and start-up
lappend cells {transistor {type nfet_01v8 w 7 l 6 units 1 dummies 2 connect diode}}
lappend cells {transistor {type pfet_01v8 w 7 l 4 units 1 dummies 2 connect diode}}
lappend cells {transistor {type nfet_01v8 w 7 l 4 units 2 dummies 0 connect capacitor}}
lappend cells {transistor {type pfet_01v8 w 7 l 4 units 2 dummies 0 connect capacitor}}
lappend cells {transistor {type nfet_01v8 w 1 l 1 units 1 dummies 2 connect device}}

# guard rings
lappend cells {guard_ring {tap p width 6 height 4}}
lappend cells {guard_ring {tap n width 6 height 4}}

proc cell_names {cells {generator ""}} {
    set names {}
    foreach entry $cells {
        lassign $entry entry_generator parameters
        if {$generator ne "" && $entry_generator ne $generator} {
            continue
        }
        lappend names [${entry_generator}::name [${entry_generator}::check $parameters]]
    }
    return $names
}
