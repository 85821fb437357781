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

* out parked high once done is high, so the inverter after it draws nothing;
* det below is parked the same way, so vin_ok stays high after done as before
xpark out en vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vboot detector
* vboot against the divider's lowest tap, VIN/7, which is 0.21 V at 1.5 V and
* 0.28 V at 1.95 V: at least 0.32 V under a present vboot, and wherever VOUT is
* up (VIN above 1 V) at least 0.14 V over an absent one, against an offset of a
* few mV. vboot sits on the mirror's diode side, so det rises with vboot.
* With both gates near 0.2 V the pair starves its tail, but its halves share
* one source and still split what flows by their gates, so the decision keeps
* its sign and only slows. The pair is short and wide (W/L of 8, the area of
* the flag's own pair) for four times the subthreshold current of a 4/2 pair:
* a parked det falls within 14 us at slow once done falls with vboot at 0 V.
* The tail is half the flag's, about 50 nA, since only the sign is wanted.
xdtail dtail bias off vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdin1 ddiode vboot dtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdin2 det b2 dtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdld1 ddiode ddiode vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdld2 det ddiode vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpark det en vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down of an open vboot, about 10 nA while done is low
* A copy of the bias at a tenth of its W/L: 0.1 mV across the bandgap's
* 10 kOhm, against about 2 nA of leakage that a pin left open may see from VIN.
* The enable sits above the copy, because a copy on the off node would feed
* the bias current from VOUT into a grounded vboot after done, and a node
* between two off devices stalled the solver at done's edge. L = 20 um lands
* on a bin of the ss set with a negative Pclm, so L is 16 um.
xsinken vboot en sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink sink bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters and gate
* the inverters are long to limit their crossing current while an input passes
* its threshold; vin_ok is high while VIN is up and vboot present
xinvp out_b out vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdinvp det_b det vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdinvn det_b det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorp1 nor out_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorp2 vin_ok det_b nor vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn1 vin_ok out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn2 vin_ok det_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
cw_b2 b2 vss 2f
cw_dtail dtail vss 2f
cw_ddiode ddiode vss 2f
cw_det det vss 2f
cw_det_b det_b vss 2f
cw_nor nor vss 1f
cw_sink sink vss 1f
cw_vboot vboot vss 3f

.ends ldo_uvlo
