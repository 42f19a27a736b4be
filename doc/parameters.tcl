set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library rules.tcl]
source [file join $library helpers.tcl]
set generator [lindex $argv 0]
if {[catch {source [file join $library $generator.tcl]} problem]} {
    puts stderr "parameters: no generator named \"$generator\": $problem"
    exit 1
}

puts "| parameter | default | meaning |"
puts "|---|---|---|"
foreach row [helpers::describe [${generator}::defaults]] {
    lassign $row key value meaning
    if {$value eq ""} {
        set value none
    }
    puts "| $key | $value | $meaning |"
}
