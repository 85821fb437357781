vref drift of ldo_core over 0 to 70 C

* res_xhigh_po loses its temperature coefficient in ngspice, so only the
* currents and the diode move with temperature here; the ladder and the
* multiplier resistors stay at their 27 C values; the drift_tc bench runs
* this circuit again with the kit's coefficient put back

* every run starts from zero, because an operating point with vin at 0 V can
* leave res_xhigh_po on a false point far beyond the supply; the post script
* refuses any run whose nodes leave the supply range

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
save v(vin) v(vref) v(xdut.xref_r1t) v(xdut.xref_r2t) i(vvo)
shell rm -f drift.txt
echo "temp code16 code17 vin vref_max vref_min r1t_max r1t_min r2t_max r2t_min" > drift.txt

option temp=0
tran 0.5u 250u uic
meas tran vref16_0c find v(vref) at=149u
meas tran vref17_0c find v(vref) at=249u
meas tran vin_0c max v(vin)
meas tran vref_max_0c max v(vref)
meas tran vref_min_0c min v(vref)
meas tran r1t_max_0c max v(xdut.xref_r1t)
meas tran r1t_min_0c min v(xdut.xref_r1t)
meas tran r2t_max_0c max v(xdut.xref_r2t)
meas tran r2t_min_0c min v(xdut.xref_r2t)
echo "0 $&vref16_0c $&vref17_0c $&vin_0c $&vref_max_0c $&vref_min_0c $&r1t_max_0c $&r1t_min_0c $&r2t_max_0c $&r2t_min_0c" >> drift.txt

option temp=10
tran 0.5u 250u uic
meas tran vref16_10c find v(vref) at=149u
meas tran vref17_10c find v(vref) at=249u
meas tran vin_10c max v(vin)
meas tran vref_max_10c max v(vref)
meas tran vref_min_10c min v(vref)
meas tran r1t_max_10c max v(xdut.xref_r1t)
meas tran r1t_min_10c min v(xdut.xref_r1t)
meas tran r2t_max_10c max v(xdut.xref_r2t)
meas tran r2t_min_10c min v(xdut.xref_r2t)
echo "10 $&vref16_10c $&vref17_10c $&vin_10c $&vref_max_10c $&vref_min_10c $&r1t_max_10c $&r1t_min_10c $&r2t_max_10c $&r2t_min_10c" >> drift.txt

option temp=20
tran 0.5u 250u uic
meas tran vref16_20c find v(vref) at=149u
meas tran vref17_20c find v(vref) at=249u
meas tran vin_20c max v(vin)
meas tran vref_max_20c max v(vref)
meas tran vref_min_20c min v(vref)
meas tran r1t_max_20c max v(xdut.xref_r1t)
meas tran r1t_min_20c min v(xdut.xref_r1t)
meas tran r2t_max_20c max v(xdut.xref_r2t)
meas tran r2t_min_20c min v(xdut.xref_r2t)
echo "20 $&vref16_20c $&vref17_20c $&vin_20c $&vref_max_20c $&vref_min_20c $&r1t_max_20c $&r1t_min_20c $&r2t_max_20c $&r2t_min_20c" >> drift.txt

option temp=27
tran 0.5u 250u uic
meas tran vref16_27c find v(vref) at=149u
meas tran vref17_27c find v(vref) at=249u
meas tran vin_27c max v(vin)
meas tran vref_max_27c max v(vref)
meas tran vref_min_27c min v(vref)
meas tran r1t_max_27c max v(xdut.xref_r1t)
meas tran r1t_min_27c min v(xdut.xref_r1t)
meas tran r2t_max_27c max v(xdut.xref_r2t)
meas tran r2t_min_27c min v(xdut.xref_r2t)
echo "27 $&vref16_27c $&vref17_27c $&vin_27c $&vref_max_27c $&vref_min_27c $&r1t_max_27c $&r1t_min_27c $&r2t_max_27c $&r2t_min_27c" >> drift.txt
meas tran ivout_bleed avg i(vvo) from=60u to=95u
let bleed_ua = -ivout_bleed * 1e6
print bleed_ua

option temp=40
tran 0.5u 250u uic
meas tran vref16_40c find v(vref) at=149u
meas tran vref17_40c find v(vref) at=249u
meas tran vin_40c max v(vin)
meas tran vref_max_40c max v(vref)
meas tran vref_min_40c min v(vref)
meas tran r1t_max_40c max v(xdut.xref_r1t)
meas tran r1t_min_40c min v(xdut.xref_r1t)
meas tran r2t_max_40c max v(xdut.xref_r2t)
meas tran r2t_min_40c min v(xdut.xref_r2t)
echo "40 $&vref16_40c $&vref17_40c $&vin_40c $&vref_max_40c $&vref_min_40c $&r1t_max_40c $&r1t_min_40c $&r2t_max_40c $&r2t_min_40c" >> drift.txt

option temp=50
tran 0.5u 250u uic
meas tran vref16_50c find v(vref) at=149u
meas tran vref17_50c find v(vref) at=249u
meas tran vin_50c max v(vin)
meas tran vref_max_50c max v(vref)
meas tran vref_min_50c min v(vref)
meas tran r1t_max_50c max v(xdut.xref_r1t)
meas tran r1t_min_50c min v(xdut.xref_r1t)
meas tran r2t_max_50c max v(xdut.xref_r2t)
meas tran r2t_min_50c min v(xdut.xref_r2t)
echo "50 $&vref16_50c $&vref17_50c $&vin_50c $&vref_max_50c $&vref_min_50c $&r1t_max_50c $&r1t_min_50c $&r2t_max_50c $&r2t_min_50c" >> drift.txt

option temp=60
tran 0.5u 250u uic
meas tran vref16_60c find v(vref) at=149u
meas tran vref17_60c find v(vref) at=249u
meas tran vin_60c max v(vin)
meas tran vref_max_60c max v(vref)
meas tran vref_min_60c min v(vref)
meas tran r1t_max_60c max v(xdut.xref_r1t)
meas tran r1t_min_60c min v(xdut.xref_r1t)
meas tran r2t_max_60c max v(xdut.xref_r2t)
meas tran r2t_min_60c min v(xdut.xref_r2t)
echo "60 $&vref16_60c $&vref17_60c $&vin_60c $&vref_max_60c $&vref_min_60c $&r1t_max_60c $&r1t_min_60c $&r2t_max_60c $&r2t_min_60c" >> drift.txt

option temp=70
tran 0.5u 250u uic
meas tran vref16_70c find v(vref) at=149u
meas tran vref17_70c find v(vref) at=249u
meas tran vin_70c max v(vin)
meas tran vref_max_70c max v(vref)
meas tran vref_min_70c min v(vref)
meas tran r1t_max_70c max v(xdut.xref_r1t)
meas tran r1t_min_70c min v(xdut.xref_r1t)
meas tran r2t_max_70c max v(xdut.xref_r2t)
meas tran r2t_min_70c min v(xdut.xref_r2t)
echo "70 $&vref16_70c $&vref17_70c $&vin_70c $&vref_max_70c $&vref_min_70c $&r1t_max_70c $&r1t_min_70c $&r2t_max_70c $&r2t_min_70c" >> drift.txt

.endc
.end
