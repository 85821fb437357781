supply steps in the low-power mode, 1.5 V to 1.95 V and back in 1 us, in a gap and inside a window
.include $ROOT/spice/ldo_analog.spice

* steps in the middle of a gap, then 20 us into a window, each held for one
* period of the mode
.param per=488.29u window=61.04u
.param up1={2*per+200u} down1={3*per+200u} up2={4*per+20u} down2={5*per+20u}
vsupply vsup 0 pwl(0 1.5 {up1} 1.5 {up1+1u} 1.95 {down1} 1.95 {down1+1u} 1.5
+ {up2} 1.5 {up2+1u} 1.95 {down2} 1.95 {down2+1u} 1.5)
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

* window of the mode
* the amplifier is awake for the first 61 us of every period, and ea_sleep
* reaches ldo_ea through a buffer on vout as it does from the logic
vsleep sleepsrc 0 pulse(0 1.2 {window} 10n 10n {per-window-10n} {per})
xsleepbuf sleepsrc 0 0 vout vout ea_sleep sky130_fd_sc_hd__buf_2
cw_ea_sleep ea_sleep 0 5f

* the divider through res_xhigh_po can settle on a false point with vout at
* vin, so vout and fb are held at their targets for the operating point
.ic v(vout)=1.2 v(fb)=0.6

xdut vin 0 vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok ea_sleep ldo_analog
iload vout 0 {iload}

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vsup) v(ea_sleep) v(xdut.xea.enable) i(vsupply)
tran 0.1u 2.742m
wrdata lpline.txt v(vout) v(vsup) v(ea_sleep) v(xdut.xea.enable) i(vsupply)
.endc
.end
