source [file join [file dirname [info script]] load.tcl]

# find the entry
set wanted $env(CELL)
set found ""
foreach entry $cells {
    lassign $entry generator parameters
    set checked [${generator}::check $parameters]
    if {[${generator}::name $checked] eq $wanted} {
        set found [list $generator $checked]
    }
}
if {$found eq ""} {
    puts stderr "build: no entry of lib/cells.tcl is named $wanted"
    exit 1
}
lassign $found generator checked

# draw
file mkdir build/gds build/mag build/reports
cellname rename (UNNAMED) $wanted
load $wanted
if {[catch {${generator}::draw $checked} report]} {
    puts stderr "build: $wanted: $report"
    puts stderr $::errorInfo
    exit 1
}

# write
set channel [open build/reports/$wanted.txt w]
puts -nonewline $channel $report
close $channel
guard_ring::write $wanted
helpers::write_views $wanted
quit -noprompt
