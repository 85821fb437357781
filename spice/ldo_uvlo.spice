.subckt ldo_uvlo vin vout vss vboot done vin_ok

* enable, high while done is low
xenp en done vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenn en done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vin divider, 4 units over 3 of 300 kOhm
* the tap reaches vboot at VIN = 0.6 V x 7/3 = 1.4 V
xrt1 vin t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrt4 t3 tap vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb1 tap b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
xrb3 b2 foot vss sky130_fd_pr__res_xhigh_po_1p41 l=203

* divider switch, about 2 kOhm on
* At the foot, because a pmos at the top would see a gate from the VOUT
* domain, 0.75 V under its source at 1.95 V, and never turn off. Once done
* is high the tap floats up to VIN.
xdsw foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias, about 100 nA from vout through 6 MOhm
* Its own resistor rather than a copy of the reference's ibias, so that the
* comparator decides whenever vout is up, even with the reference not yet
* started at a low VIN.
xrbias vout bias vss sky130_fd_pr__res_xhigh_po_0p35 l=1050
xbias bias bias off vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail bias off vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff off en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, lvt so that the tail still sits near 0.1 V at slow
* the tap is on the mirror's diode side, so out rises with VIN
xin1 diode tap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 out vboot tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* lvt, because a pfet_01v8 needs about 1 V of gate drive at 50 nA, which
* pulled the diode node down to the tail with VOUT at 1.0 V to 1.2 V
xld1 diode diode vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2 out diode vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* out parked high once done is high, so the inverter after it draws nothing
xpark out en vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters
* the first is long to limit its crossing current while VIN passes the threshold
xinvp out_b out vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp vin_ok out_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufn vin_ok out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_tap tap vss 3f
cw_foot foot vss 2f
cw_bias bias vss 2f
cw_tail tail vss 2f
cw_diode diode vss 2f
cw_out out vss 2f
cw_out_b out_b vss 2f
cw_vin_ok vin_ok vss 5f
cw_en en vss 2f

.ends ldo_uvlo
