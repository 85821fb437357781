# full drc of build/layout/ldo_core.mag; make drc reads the count it prints
set root [file normalize [file join [file dirname [info script]] ..]]
cd [file join $root build layout]
# load would make an empty cell, which has no errors, where there is no layout
if {![file exists ldo_core.mag]} {
    puts "ldo_core drc: no build/layout/ldo_core.mag"
    quit -noprompt
}
load ldo_core
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
set why [drc listall why]
foreach {rule boxes} $why {
    puts "drc: [llength $boxes] x $rule"
    puts "    at [lrange $boxes 0 5]"
}
puts "ldo_core drc errors: $count"
quit -noprompt
