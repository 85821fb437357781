wake of the low-power mode after vout is dragged to 0.5 V, at the next window and when lp_en falls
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

xdut vin 0 vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok ea_sleep ldo_analog
iload vout 0 1u

* window of the mode, then lp_en falling
* ea_sleep follows the window until exit and then stays low, as lp_en falling
* takes it low at once; it reaches ldo_ea through a buffer on vout
.param per=488.29u window=61.04u
.param drag1={per+150u} drag2={2*per+150u} held=20u exit={2*per+200u}
vwindow windowsrc 0 pulse(0 1.2 {window} 10n 10n {per-window-10n} {per})
vlp lpsrc 0 pwl(0 1.2 {exit} 1.2 {exit+10n} 0)
bsleep sleepsrc 0 v=v(windowsrc)*v(lpsrc)/1.2
xsleepbuf sleepsrc 0 0 vout vout ea_sleep sky130_fd_sc_hd__buf_2
cw_ea_sleep ea_sleep 0 5f

* drag
* a bench switch ties vout to 0.5 V through 1 ohm for 20 us in a gap, which
* overpowers the pass device, first before a window and then before lp_en falls
vdragto dragto 0 0.5
vdrag dragsrc 0 pwl(0 0 {drag1} 0 {drag1+10n} 1 {drag1+held} 1 {drag1+held+10n} 0
+ {drag2} 0 {drag2+10n} 1 {drag2+held} 1 {drag2+held+10n} 0)
sdrag vout dragnode dragsrc 0 dragswitch
rdrag dragnode dragto 1
.model dragswitch sw vt=0.5 vh=0 ron=0.1 roff=1e13

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(ea_sleep) v(lpsrc) v(dragsrc) v(xdut.xea.enable) v(vin)
* 100 ns gave the figures of a 50 ns step within 0.003% at tt, in 74 s against 102 s
tran 0.1u 1.28m
wrdata lpwake.txt v(vout) v(ea_sleep) v(lpsrc) v(dragsrc) v(xdut.xea.enable) v(vin)
.endc
.end
