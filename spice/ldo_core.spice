.include ldo_ref.spice
.include ldo_vref.spice

.subckt ldo_core vin vout vss trim4 trim3 trim2 trim1 trim0 done vref ibias
xref vin vss vref ibias nbias ldo_ref
xvref vref vout vss trim4 trim3 trim2 trim1 trim0 done ldo_vref

* vref filter
* a line step lifts vout, the tail boost lifts the amplifier's tail, and the
* input gate then kicks vref by about 75 mV; 1.8 pF holds that to 16 mV and
* costs about 12 us of start-up at slow
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bleed while done is low, so vout falls in step with the trim search
* without a load; the copies need not match, hence m
xmbl bm nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 m=38 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbs vout bleed bm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibp bleed done vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xibn bleed done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ldo_core
