# extraction of build/layout/ldo_core.mag into build/layout: the lvs netlist,
# or with LDO_PEX set the netlist with wiring capacitance
set root [file normalize [file join [file dirname [info script]] ..]]
cd [file join $root build layout]
if {![file exists ldo_core.mag]} {
    puts "ldo_core extract: no build/layout/ldo_core.mag"
    quit -noprompt
}
load ldo_core
select top cell
extract do capacitance
extract do coupling
extract all

if {[info exists ::env(LDO_PEX)]} {
    set netlist ldo_core_pex.spice
    ext2spice cthresh 0
} else {
    set netlist ldo_core_lvs.spice
    ext2spice lvs
}
# flat, so netgen sees each dummy's pins on one net within one cell and
# drops it; ext2spice lvs resets these, so they come after it
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o $netlist
quit -noprompt
