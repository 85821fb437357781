.subckt ldo_ea vin vss vref fb gate vout ibias

* bias, 80 nA in, 400 nA tail
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, wide to hold the tail above 0.15 V at slow
* the output is on the vref side, so fb above vref raises the gate
xinr gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinf mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
xldf mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldr gate mirror vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
* Rz (150 kOhm) is far above 1/gm of the pass device at mid load (about
* 6 kOhm), so the zero sits in the left half plane and adds phase at light
* load, where the output pole is lowest. Above the zero the loop gain levels
* off near beta*gm1*Rz, about -7 dB, and that is what limits Rz.
xrz gate zero vss sky130_fd_pr__res_xhigh_po_1p41 l=101
xcc zero vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* tail boost
* A fast drop of VOUT pulls the tail down through this capacitor, and the
* vref-side device then sinks a burst from the gate well beyond the tail
* current. It cuts the undershoot of a load step by 30 to 60 mV at slow.
xboost tail vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5

* gate clamp
* A tenth of the pass device senses its current against a sink of about
* ibias/9. Below 70 to 120 nA in the pass device, well under the divider's
* own current, the shortfall is mirrored up 160 times into a pull-down on
* the gate, so the gate cannot wind up to VIN after a load release. The sink
* is kept this small because the replica sees less drain voltage than the
* pass device at 1.95 V, and DIBL then makes it read low.
xsense sense gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfloor sense ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort sense sense vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshortm pull sense vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulld pull pull vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp gate pull vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_gate gate vss 5f
cw_tail tail vss 3f
cw_mirror mirror vss 3f
cw_sense sense vss 2f
cw_pull pull vss 2f
.ends ldo_ea
