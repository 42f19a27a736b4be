source [file join [file dirname [info script]] biquad_deck.tcl]

namespace eval biquad_netlist {
    variable mim sky130_fd_pr__cap_mim_m3_1

    # bottom net of each branch, as the biquad names them
    variable branches {
        CA vlp
        CB vout
        K0 bottom_k0
        K1 bottom_k1
        K2 bottom_k2
        K3 bottom_k3
    }
}

proc biquad_netlist::read_text {path what} {
    if {![file readable $path]} {
        error "biquad_netlist: no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# logical lines of a netlist and its includes
proc biquad_netlist::read_lines {path} {
    set text [biquad_netlist::read_text $path netlist]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "biquad_netlist: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            lappend lines {*}[biquad_netlist::read_lines $included]
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc biquad_netlist::subcircuits {lines} {
    set result [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            dict set result $current [dict create ports $ports body {}]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict with result $current {
                lappend body $words
            }
        }
    }
    return $result
}

# every MIM of the top cell as {top bottom w l count}, with the top cell's
# net names and inner nets named by their instance path
proc biquad_netlist::mims {path top} {
    variable mim
    set subcircuits [biquad_netlist::subcircuits [biquad_netlist::read_lines $path]]
    if {![dict exists $subcircuits $top]} {
        error "biquad_netlist: no subcircuit $top in $path"
    }
    set found {}
    biquad_netlist::walk $subcircuits $top {} "" found
    return $found
}

proc biquad_netlist::walk {subcircuits cell map prefix resultName} {
    variable mim
    upvar 1 $resultName result
    set ports [dict get $subcircuits $cell ports]
    foreach words [dict get $subcircuits $cell body] {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            continue
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_0-9]+)=(.+)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        set child [lindex $nodes end]
        set nodes [lmap node [lrange $nodes 0 end-1] {
            if {[dict exists $map $node]} {
                dict get $map $node
            } elseif {$node in {0 gnd}} {
                set node
            } else {
                string cat $prefix $node
            }
        }]
        if {$child eq $mim} {
            foreach key {w l} {
                if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                    error "biquad_netlist: $prefix$name has no number for $key"
                }
            }
            set count 1
            foreach key {m mult} {
                if {[dict exists $parameters $key]} {
                    set count [dict get $parameters $key]
                }
            }
            if {![string is integer -strict $count] || $count < 1} {
                error "biquad_netlist: $prefix$name has a count of \"$count\""
            }
            lappend result [list {*}$nodes [dict get $parameters w] [dict get $parameters l] $count]
        } elseif {[dict exists $subcircuits $child]} {
            set childPorts [dict get $subcircuits $child ports]
            if {[llength $childPorts] != [llength $nodes]} {
                error "biquad_netlist: $prefix$name has [llength $nodes] nodes for the [llength $childPorts] ports of $child"
            }
            set childMap [dict create]
            foreach port $childPorts node $nodes {
                dict set childMap $port $node
            }
            biquad_netlist::walk $subcircuits $child $childMap "$prefix$name." result
        }
    }
}

# nets of the top cell, its ports and inner nets
proc biquad_netlist::nets {path top} {
    set subcircuits [biquad_netlist::subcircuits [biquad_netlist::read_lines $path]]
    if {![dict exists $subcircuits $top]} {
        error "biquad_netlist: no subcircuit $top in $path"
    }
    set nets [dict get $subcircuits $top ports]
    foreach words [dict get $subcircuits $top body] {
        set kind [string index [lindex $words 0] 0]
        set nodes [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        switch $kind {
            x {lappend nets {*}[lrange $nodes 0 end-1]}
            m {lappend nets {*}[lrange $nodes 0 3]}
            c - r - d {lappend nets {*}[lrange $nodes 0 1]}
        }
    }
    return [lsort -unique $nets]
}

# every node that the deck's .ic sets must be a net of the top cell,
# because ngspice only warns about one that is not
proc biquad_netlist::require_nodes {nets nodes} {
    set missing {}
    foreach node $nodes {
        set name [string tolower [regsub {^xdut\.} $node {}]]
        if {$name ni $nets} {
            lappend missing $node
        }
    }
    if {[llength $missing]} {
        error "biquad_netlist: the netlist has no net for [join $missing {, }]"
    }
}

# area capacitance and width offset of the MIM model the header loads
proc biquad_netlist::model {header} {
    set parameters ""
    foreach line [split [biquad_netlist::read_text $header header] \n] {
        if {[regexp {^\.include\s+(\S*parameters_cap_[a-z]+\.spice)} $line -> path]} {
            set parameters $path
        }
    }
    if {$parameters eq ""} {
        error "biquad_netlist: $header loads no MIM parameters"
    }
    return [biquad_netlist::mim_parameters $parameters]
}

# area capacitance and width offset at the corner a parameters file sets
proc biquad_netlist::mim_parameters {path} {
    set text [biquad_netlist::read_text $path "MIM parameters file"]
    set result [dict create]
    foreach {key name} {ca sw_cap_mim_ca dw sw_cap_mim_dw} {
        set pattern "\\.param\\s+$name\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}"
        if {![regexp $pattern $text -> base shift]} {
            error "biquad_netlist: no value of $name in $path"
        }
        dict set result $key [expr {$base + $shift}]
    }
    return $result
}

# capacitance of each branch and trim bit, in F
proc biquad_netlist::banks {mims model} {
    variable branches
    set banks $biquad_deck::banks
    set ca [dict get $model ca]
    set dw [expr {[dict get $model dw] * 1.0e6}]

    # Each branch and trim bit owns its capacitors by their bottom net alone,
    # so that a top plate wired elsewhere (the fault k3_open) still counts
    # in its bank and shows in the simulation rather than stopping the bench.
    set owners [dict create]
    dict for {branch bottom} $branches {
        dict set owners $bottom [list $branch fixed]
    }
    dict for {bank bits} $banks {
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set owners "bottom_[string tolower $bank]_$bit" [list $bank $bit]
        }
    }
    set sums [dict create]
    foreach item $mims {
        lassign $item top bottom w l count
        if {$top eq "vss" && $bottom eq "vss"} {
            continue
        }
        if {![dict exists $owners $bottom]} {
            error "biquad_netlist: a MIM from $top to $bottom belongs to no branch"
        }
        set key [join [dict get $owners $bottom] /]
        set value [expr {$count * $ca * ($w + $dw) * ($l + $dw)}]
        if {[dict exists $sums $key]} {
            set value [expr {$value + [dict get $sums $key]}]
        }
        dict set sums $key $value
    }
    set result [dict create]
    foreach branch {CA CB K0} {
        if {![dict exists $sums $branch/fixed]} {
            error "biquad_netlist: the netlist has no capacitor of $branch"
        }
        dict set result $branch [dict get $sums $branch/fixed]
    }
    dict for {bank bits} $banks {
        if {![dict exists $sums $bank/fixed]} {
            error "biquad_netlist: the netlist has no fixed capacitor of $bank"
        }
        set values {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {![dict exists $sums $bank/$bit]} {
                error "biquad_netlist: the netlist has no capacitor of $bank bit $bit"
            }
            lappend values [dict get $sums $bank/$bit]
        }
        dict set result $bank [dict create fixed [dict get $sums $bank/fixed] bits $values]
    }
    return $result
}
