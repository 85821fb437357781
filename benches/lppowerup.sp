state of the amplifier's sleep level shifter while VIN ramps from zero, with the logic in reset
.include $ROOT/spice/ldo_analog.spice

vsupply vsup 0 pwl(0 0 100u {vdd})
rsupply vsup vin 1

* code 10000 and done low, as the logic's buffers on vout hold them in reset
rtrim4 vout trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rdone 0 done 1k

vboot bootsrc 0 0.6
rboot bootsrc vboot 10k
rclock 0 cmp_clk 1k
ccmp cmp 0 2f

* ea_sleep low from the logic in reset, through its buffer on vout
vsleep sleepsrc 0 0
xsleepbuf sleepsrc 0 0 vout vout ea_sleep sky130_fd_sc_hd__buf_2
cw_ea_sleep ea_sleep 0 5f

xdut vin 0 vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok ea_sleep ldo_analog

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.xea.enable)
tran 0.05u 150u uic
wrdata lppowerup.txt v(vout) v(vin) v(xdut.xea.enable)
.endc
.end
