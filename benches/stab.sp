loop gain of the regulator, broken at the error amplifier's fb input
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

xdut vin 0 vout fb fbin vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok 0 ldo_analog
iload vout 0 {iload}

* load capacitance beyond the regulator's own, for the datasheet's range
.param cextra=0
cextra vout 0 {cextra}

* loop break: the inductor closes the loop at DC and opens it for AC
lbreak fb fbin 1g
cinject inject fbin 1
vinject inject 0 dc 0 ac 1

* the break makes gmin stepping land on a false point without a hint, and
* at sf, 70 C and 1 uA even with vout and fb hinted it found the pass gate
* low and vout at vin, so the gate is hinted 0.6 V below vin too; the
* comparator's set-reset latch has a mid-supply solution like any bistable,
* which draws current from vout, and a transient cannot leave it here
.nodeset v(vout)=1.2 v(fb)=0.6 v(fbin)=0.6 v(xdut.gate)={vdd-0.6} v(cmp)=0 v(xdut.xcmp.out_b)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
ac dec 20 0.1 1g
let loop_re = real(-v(fb)/v(fbin))
let loop_im = imag(-v(fb)/v(fbin))
let vout_dc = 0*loop_re + op1.vout_op
wrdata stab.txt loop_re loop_im vout_dc
.endc
.end
