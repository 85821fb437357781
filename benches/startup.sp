reference start-up of ldo_core

* vin ramps from 0 to vdd, over 1 ms in the first run and 10 us in the second;
* both runs start from zero, because an operating point with vin at 0 V can
* leave res_xhigh_po on a false point far beyond the supply
.param ramp=1m
vin vin 0 pwl(0 0 {ramp} {vdd})

vvo vo 0 1.2
rvo vo vout 1k

* code 10000 with done high, at vout levels
vlogic hi 0 1.2
rt4 hi trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rdn hi done 1k

xdut vin vout 0 trim4 trim3 trim2 trim1 trim0 done vref ibias ldo_core

xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload vref 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the multipliers' resistor tops; ldo_core runs from its flat extraction,
* where the schematic's xref.r1t is named xref_r1t
save v(vin) v(vref) v(xdut.xref_r1t) v(xdut.xref_r2t) i(vin) i(vvo)

tran 0.5u 1.4m uic
let r1t = v(xdut.xref_r1t)
let r2t = v(xdut.xref_r2t)
wrdata startup_slow.txt v(vin) v(vref) r1t r2t
meas tran iin_avg avg i(vin) from=1.3m to=1.4m
let core_iq_na = -iin_avg * 1e9
print core_iq_na
meas tran ivout_avg avg i(vvo) from=1.3m to=1.4m
let core_vout_na = -ivout_avg * 1e9
print core_vout_na

alterparam ramp=10u
reset
tran 0.1u 410u uic
let r1t = v(xdut.xref_r1t)
let r2t = v(xdut.xref_r2t)
wrdata startup_fast.txt v(vin) v(vref) r1t r2t
.endc
.end
