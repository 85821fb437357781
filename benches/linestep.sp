line steps of the regulator over the load range, 1.5 V to 1.95 V and back in 1 us
.include $ROOT/spice/ldo_analog.spice

* supply steps over the whole input range at every corner
vsupply vsup 0 pwl(0 1.5 150u 1.5 151u 1.95 300u 1.95 301u 1.5)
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
iload vout 0 {iload}

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vsup)
tran 0.1u 450u
wrdata linestep.txt v(vout) v(vsup)
.endc
.end
