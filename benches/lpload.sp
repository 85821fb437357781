full load steps in the low-power mode, 0 to 100 uA and back with 100 ns edges, in a gap and just before a window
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

* window of the mode
* the amplifier is awake for the first 61 us of every period, and ea_sleep
* reaches ldo_ea through a buffer on vout as it does from the logic
.param per=488.29u window=61.04u
vsleep sleepsrc 0 pulse(0 1.2 {window} 10n 10n {per-window-10n} {per})
xsleepbuf sleepsrc 0 0 vout vout ea_sleep sky130_fd_sc_hd__buf_2
cw_ea_sleep ea_sleep 0 5f

* the divider through res_xhigh_po can settle on a false point with vout at
* vin, so vout and fb are held at their targets for the operating point
.ic v(vout)=1.2 v(fb)=0.6

xdut vin 0 vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok ea_sleep ldo_analog

* load sequence
* no load over a period, then 100 uA from the middle of a gap, released in
* the middle of a later gap, and again from 5 us before a window, released 5 us
* before the next; each edge is followed by a whole period before the next
.param up1={per+200u} down1={up1+600u} up2={4*per-5u} down2={5*per-5u}
vsense vout load 0
iload load 0 pwl(0 0 {up1} 0 {up1+100n} 100u {down1} 100u {down1+100n} 0
+ {up2} 0 {up2+100n} 100u {down2} 100u {down2+100n} 0)

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(ea_sleep) i(vsense)
tran 0.1u 2.93m
wrdata lpload.txt v(vout) v(ea_sleep) i(vsense)
.endc
.end
