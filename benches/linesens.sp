vref line sensitivity of ldo_core

* vin rises from 0 to the corner's supply so that the start-up acts, then
* steps from 1.5 to 1.95 V in 25 mV steps of 80 us; a staircase is used
* because .dc through res_xhigh_po can land on a false operating point
vin vin 0 pwl(0 0 20u {vdd} 300u {vdd} 301u 1.500 380u 1.500 381u 1.525 460u 1.525
+ 461u 1.550 540u 1.550 541u 1.575 620u 1.575 621u 1.600 700u 1.600 701u 1.625 780u 1.625
+ 781u 1.650 860u 1.650 861u 1.675 940u 1.675 941u 1.700 1020u 1.700 1021u 1.725
+ 1100u 1.725 1101u 1.750 1180u 1.750 1181u 1.775 1260u 1.775 1261u 1.800 1340u 1.800
+ 1341u 1.825 1420u 1.825 1421u 1.850 1500u 1.850 1501u 1.875 1580u 1.875 1581u 1.900
+ 1660u 1.900 1661u 1.925 1740u 1.925 1741u 1.950 1820u 1.950)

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
tran 1u 1820u
wrdata linesens.txt v(vin) v(vref)
.endc
.end
