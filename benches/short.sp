vout shorted to ground through 10 ohm for 200 us at 20 uA
.include $ROOT/spice/ldo_analog.spice

vsupply vsup 0 {vdd}
rsupply vsup vin 1

* code 10000 with done high, at vout levels
vlogic high 0 1.2
rtrim4 high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rdone high done 1k

vboot bootsrc 0 0.6
rboot bootsrc vboot 10k
rclock 0 cmp_clk 1k
ccmp cmp 0 2f

* the divider through res_xhigh_po can settle on a false point with vout at
* vin, so vout and fb are held at their targets for the operating point
.ic v(vout)=1.2 v(fb)=0.6

xdut vin 0 vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok 0 ldo_analog

* 20 uA at 1.2 V
rload vout 0 60k

* short
* 10 ohm through a wide kit nfet of about 2 ohm, closed from 100 us to
* 300 us with 100 ns edges on its gate
vshort shortsrc 0 pwl(0 0 100u 0 100.1u {vdd} 300u {vdd} 300.1u 0)
rshortgate shortsrc shortgate 100
rshort vout shortdrain 10
xshort shortdrain shortgate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(fb) v(shortgate) i(vsupply)
tran 0.2u 600u
wrdata short.txt v(vin) v(vout) v(fb) v(shortgate) i(vsupply)
.endc
.end
