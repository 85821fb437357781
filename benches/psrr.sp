supply rejection of the regulator at 20 uA
.include $ROOT/spice/ldo_analog.spice

vsupply vsup 0 dc {vdd} ac 1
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

* the divider through res_xhigh_po can settle on a false point with fb
* thousands of volts below ground, and the comparator's set-reset latch has a
* mid-supply solution like any bistable, which draws current from vout and
* which a small-signal analysis cannot leave
.nodeset v(vout)=1.2 v(fb)=0.6 v(cmp)=0 v(xdut.xcmp.out_b)=1.2

xdut vin 0 vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok 0 ldo_analog
iload vout 0 20u

.control
set num_threads=1
op
let vout_op = v(vout)
ac dec 10 1 10meg
let rejection = -vdb(vout)

* no figure from a false operating point
if abs(op1.vout_op - 1.2) < 0.15
  meas ac psrr_dc_db find rejection at=10
  meas ac psrr_10k_db find rejection at=10k
else
  echo "error: operating point has vout at $&op1.vout_op V"
end
.endc
.end
