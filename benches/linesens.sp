vref line sensitivity of ldo_core

* vin rises from 0 so that the start-up acts, then steps from 1.5 to 1.95 V
* in 25 mV steps of 80 us; a staircase is used because .dc through
* res_xhigh_po can land on a false operating point
vin vin 0 pwl(0 0 20u 1.5 300u 1.5 301u 1.525 380u 1.525 381u 1.550 460u 1.550
+ 461u 1.575 540u 1.575 541u 1.600 620u 1.600 621u 1.625 700u 1.625 701u 1.650 780u 1.650
+ 781u 1.675 860u 1.675 861u 1.700 940u 1.700 941u 1.725 1020u 1.725 1021u 1.750 1100u 1.750
+ 1101u 1.775 1180u 1.775 1181u 1.800 1260u 1.800 1261u 1.825 1340u 1.825 1341u 1.850 1420u 1.850
+ 1421u 1.875 1500u 1.875 1501u 1.900 1580u 1.900 1581u 1.925 1660u 1.925 1661u 1.950 1740u 1.950)

* vout held at 1.2 V through its source resistance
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

* error amplifier load: bias diode and input gate
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload vref 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vref)
tran 1u 1740u
wrdata linesens.txt v(vin) v(vref)
.endc
.end
