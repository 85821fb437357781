ldo_logic in d_cosim, search towards code 10110

* models, hd cells and the logic with $ROOT filled in, written by make logic-cosim
.include ../../build/rtl/logic_cosim.inc
.include ../../spice/ldo_cmp.spice

vsup vout 0 1.2

* 32.768 kHz clock, stopped after 36 cycles
vclk clk_src 0 pulse(0 1.2 10u 10n 10n 15.249u 30.518u 36)
rclk clk_src clk 1k
cclk clk 0 10f

* reset released after three cycles
vrst rst_src 0 pwl(0 0 100u 0 100.01u 1.2)
rrst rst_src rst_n 1k
crst rst_n 0 10f

* stand-in for the comparator: fb above vboot while the code is above 22
bcmp cmp_src 0 v = (v(trim4)*16 + v(trim3)*8 + v(trim2)*4 + v(trim1)*2 + v(trim0)) / 1.2 > 22.5 ? 1.2 : 0
rcmp cmp_src cmp 1k
ccmp cmp 0 10f

* supply above the dropout threshold throughout
vvin vin_ok_src 0 1.2
rvin vin_ok_src vin_ok 1k

* override and low-power mode at rest
xlogic vout 0 clk rst_n cmp vin_ok 0 0 0 0 0 0 0 trim4 trim3 trim2 trim1 trim0 cmp_clk done hold ea_sleep
+ ldo_logic

* the real comparator as the load on cmp_clk and for the idle current
vboot boot 0 0.6
xcmp vout 0 boot boot cmp_clk cmp_idle ldo_cmp

.tran 100n 1.3m

.control
set num_threads=1
run
meas tran t_done_us when v(done)=0.6 rise=1
let t_done_us = t_done_us * 1e6
meas tran cmp_clk_fifth when v(cmp_clk)=0.6 rise=5
meas tran trim4_end find v(trim4) at=1.29m
meas tran trim3_end find v(trim3) at=1.29m
meas tran trim2_end find v(trim2) at=1.29m
meas tran trim1_end find v(trim1) at=1.29m
meas tran trim0_end find v(trim0) at=1.29m
let code = 16*(trim4_end gt 0.6) + 8*(trim3_end gt 0.6) + 4*(trim2_end gt 0.6) + 2*(trim1_end gt 0.6) + (trim0_end gt 0.6)
meas tran trim4_reset find v(trim4) at=5u
meas tran trim3_reset find v(trim3) at=5u
meas tran trim0_reset find v(trim0) at=5u
meas tran cmp_clk_reset find v(cmp_clk) at=5u
meas tran done_reset find v(done) at=5u
meas tran supply_idle avg i(vsup) from=1.2m to=1.29m
let idle_na = -supply_idle * 1e9
echo "code = $&code"
echo "t_done_us = $&t_done_us"
echo "idle_na = $&idle_na"
.endc
.end
