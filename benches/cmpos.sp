comparator offset and kickback with the divider's source impedance

.param vcmp=1.2
.param tclk=5u
.param span=16m

* supply, vout with its output capacitor
vsup sup_src 0 {vcmp}
rsup sup_src sup 100
csup sup 0 100p

* inp ramps slowly through the divider's impedance, inn sits on vboot
vramp ramp 0 pwl(0 {0.6-span/2} 1.6m {0.6+span/2})
rinp ramp inp 1.5meg
cinp inp 0 10p
vboot boot 0 0.6
rinn boot inn 10k

* clock with 2 ns edges behind 100 ohm
vclk clk_src 0 pulse(0 {vcmp} {tclk/2} 2n 2n {tclk/5} {tclk})
rclk clk_src clk 100

xdut sup 0 inp inn clk out ldo_cmp
cload out 0 5f

.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 100n 1.6m

.control
set num_threads=1
run
wrdata cmpos.txt v(inp) v(inn) v(clk) v(xdut.latch_p) v(xdut.latch_n) v(out) v(sup)
.endc
.end
