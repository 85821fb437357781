# the kit's netgen setup, and dummies (every pin on one net) dropped
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_xhigh_po_0p35} {
    if {[lsearch $cells1 $dev] >= 0} { ignore shorted "-circuit1 $dev" }
    if {[lsearch $cells2 $dev] >= 0} { ignore shorted "-circuit2 $dev" }
}
