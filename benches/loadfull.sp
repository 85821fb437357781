full-range load steps of the regulator, 0 to 100 uA and back with 100 ns edges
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

* load sequence
* no load settled, then 100 uA, released to nothing for 100 us, then back
vsense vout load 0
iload load 0 pwl(0 0 900u 0 900.1u 100u 1100u 100u 1100.1u 0 1200u 0 1200.1u 100u)

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsense)
tran 0.1u 1400u
wrdata loadfull.txt v(vout) i(vsense)
.endc
.end
