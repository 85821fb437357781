.subckt ldo_pass vin vout vss gate fb

* pass device in 1 um fingers, whose bin has the lowest |Vth| at slow and
* still leaks under 1 nA at fast with the gate 0.1 V below VIN
xpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider, 10 units of 300 kOhm a half
xrt1 vout t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt4 t3 t4 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt5 t4 t5 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt6 t5 t6 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt7 t6 t7 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt8 t7 t8 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt9 t8 t9 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt10 t9 fb vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb1 fb b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb3 b2 b3 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb4 b3 b4 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb5 b4 b5 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb6 b5 b6 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb7 b6 b7 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb8 b7 b8 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb9 b8 b9 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb10 b9 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=203

* equal RC on both halves keeps fb at VOUT/2 at every frequency, which
* holds the comparator's kickback on fb to about 1 mV
xct vout fb sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=3
xcb fb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=2
* supply kick
* One unit of the lower half goes to VIN rather than ground, so a 0.45 V step
* of VIN moves fb by about 75 mV at once and the amplifier acts before VOUT
* has moved. The halves and the total on fb are unchanged. The kick decays
* with the divider in about 15 us, and with two units VOUT rose 191 mV above
* its level after a fall of VIN at 50 uA at slow.
xkick fb vin sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=1

* output capacitor, 55 units of the largest MIM cell
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* wire loads
cw_gate gate vss 5f
cw_vout vout vss 10f
cw_fb fb vss 3f
.ends ldo_pass
