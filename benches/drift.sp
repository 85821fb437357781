vref drift of ldo_core over 0 to 70 C

* res_xhigh_po loses its temperature coefficient in ngspice, so only the
* currents and the diode move with temperature here; the ladder and the
* multiplier resistors stay at their 27 C values; the drift_tc bench runs
* this circuit again with the kit's coefficient put back

vin vin 0 pwl(0 0 20u {vdd})

vvo vo 0 1.2
rvo vo vout 1k

* done rises at 100 us, code 10000 until 150 us, then 10001 for the lsb
vlogic hi 0 1.2
vbit0 b0 0 pwl(0 0 150u 0 150.1u 1.2)
rt4 hi trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 b0 trim0 1k
vdone dn 0 pwl(0 0 100u 0 100.1u 1.2)
rdn dn done 1k

xdut vin vout 0 trim4 trim3 trim2 trim1 trim0 done vref ibias ldo_core

xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload vref 0 5f

.control
set num_threads=1
set wr_singlescale
save v(vref) i(vvo)
shell rm -f drift.txt
echo "temp code16 code17" > drift.txt

option temp=0
tran 0.5u 250u
meas tran vref16_0c find v(vref) at=149u
meas tran vref17_0c find v(vref) at=249u
echo "0 $&vref16_0c $&vref17_0c" >> drift.txt

option temp=10
tran 0.5u 250u
meas tran vref16_10c find v(vref) at=149u
meas tran vref17_10c find v(vref) at=249u
echo "10 $&vref16_10c $&vref17_10c" >> drift.txt

option temp=20
tran 0.5u 250u
meas tran vref16_20c find v(vref) at=149u
meas tran vref17_20c find v(vref) at=249u
echo "20 $&vref16_20c $&vref17_20c" >> drift.txt

option temp=27
tran 0.5u 250u
meas tran vref16_27c find v(vref) at=149u
meas tran vref17_27c find v(vref) at=249u
echo "27 $&vref16_27c $&vref17_27c" >> drift.txt
meas tran ivout_bleed avg i(vvo) from=60u to=95u
let bleed_ua = -ivout_bleed * 1e6
print bleed_ua

option temp=40
tran 0.5u 250u
meas tran vref16_40c find v(vref) at=149u
meas tran vref17_40c find v(vref) at=249u
echo "40 $&vref16_40c $&vref17_40c" >> drift.txt

option temp=50
tran 0.5u 250u
meas tran vref16_50c find v(vref) at=149u
meas tran vref17_50c find v(vref) at=249u
echo "50 $&vref16_50c $&vref17_50c" >> drift.txt

option temp=60
tran 0.5u 250u
meas tran vref16_60c find v(vref) at=149u
meas tran vref17_60c find v(vref) at=249u
echo "60 $&vref16_60c $&vref17_60c" >> drift.txt

option temp=70
tran 0.5u 250u
meas tran vref16_70c find v(vref) at=149u
meas tran vref17_70c find v(vref) at=249u
echo "70 $&vref16_70c $&vref17_70c" >> drift.txt

.endc
.end
