idle supply current of the comparator, from its operating point and after a power-up ramp

* supply as vout, inputs at their settled levels, clock held low
* the operating point takes the supply's dc value and the transient ramps it from zero
vsup sup 0 dc 1.2 pwl(0 0 20u 1.2)
vfb fbsrc 0 0.6
rinp fbsrc inp 1.5meg
cinp inp 0 10p
vboot boot 0 0.6
rinn boot inn 10k
rclk 0 clk 1k

xdut sup 0 inp inn clk out ldo_cmp
cload out 0 5f

.control
set num_threads=1

* at the supply, as every loop bench starts
op
let supply_op_na = -i(vsup) * 1e9
let out_op_v = v(out)
print supply_op_na out_op_v

* from zero, as at power-up
tran 10n 60u
meas tran ramp_current avg i(vsup) from=50u to=60u
meas tran ramp_out avg v(out) from=50u to=60u
let supply_ramp_na = -ramp_current * 1e9
let out_ramp_v = ramp_out
print supply_ramp_na out_ramp_v
.endc
.end
