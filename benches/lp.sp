low-power mode after calibration: steady loads, 1 to 10 uA steps at spread phases, entry and exit at 20 uA
.include $ROOT/spice/ldo_top.spice

xdut vin 0 vout clk rst_n vb done 0 0 0 0 0 0 lp_en trim4 trim3 trim2 trim1 trim0 ldo_top

* power-up and calibration as in the cal bench, with no load until done
vsupply vsup 0 pwl(0 0 100u {vdd})
rsupply vsup vin 1

vclock clksrc 0 pulse(0 1.2 0 10n 10n 15.249u 30.518u)
rclock clksrc clk 1k

vreset rstsrc 0 pwl(0 0 150u 0 150.01u 1.2)
rreset rstsrc rst_n 1k

* bootstrap bandgap, removed once done has risen at every corner
vboot vbsrc 0 pwl(0 0.6 1.12m 0.6 1.121m 0)
rboot vbsrc vb 10k

* window starts
* lp_en rising at 1.15 ms opens the first window on clock edge 39, and the
* mode's period is 16 cycles. The post script finds the windows from ea_sleep.
.param tc=30.518u per={16*tc} ws0={39*tc} edge=100n
.param exit1={ws0+13*per+250u} entry2={exit1+250u} exit2={entry2+650u}

* mode control
* entry at no load, exit at 20 uA, then entry and exit again at 20 uA
vlp lpsrc 0 pwl(0 0 1.15m 0 {1.15m+10n} 1.2 {exit1} 1.2 {exit1+10n} 0
+ {entry2} 0 {entry2+10n} 1.2 {exit2} 1.2 {exit2+10n} 0)
rlp lpsrc lp_en 1k

* load sequence
* no load over three periods, 1 uA from window 3, then 1 to 10 uA steps in
* the middle of a gap, 5 us before a window, 20 us into one and 3 us before
* its end, each back to 1 uA late in a gap once a whole window has passed,
* then 20 uA from window 13
vsense vout load 0
iload load 0 pwl(0 0 {ws0+3*per+10u} 0 {ws0+3*per+10u+edge} 1u
+ {ws0+4*per+250u} 1u {ws0+4*per+250u+edge} 10u
+ {ws0+5*per+400u} 10u {ws0+5*per+400u+edge} 1u
+ {ws0+7*per-5u} 1u {ws0+7*per-5u+edge} 10u
+ {ws0+7*per+350u} 10u {ws0+7*per+350u+edge} 1u
+ {ws0+9*per+20u} 1u {ws0+9*per+20u+edge} 10u
+ {ws0+10*per+300u} 10u {ws0+10*per+300u+edge} 1u
+ {ws0+12*per+58u} 1u {ws0+12*per+58u+edge} 10u
+ {ws0+13*per+10u} 10u {ws0+13*per+10u+edge} 20u)

* step control at trtol 1: at the default of 7 the time step passed over the
* fastest part of an undershoot, and load_step_full at fast read 183.9 mV against
* 192.4 mV with the step held under 10 ns (192.2 mV at trtol 1)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vb) v(done) v(lp_en) v(xdut.ea_sleep) i(vsupply) i(vsense)
tran 100n 8.84m 0 1u
wrdata lp.txt v(vout) v(vb) v(done) v(lp_en) v(xdut.ea_sleep) i(vsupply) i(vsense)
.endc
.end
