calibration at 20 uA
.include $ROOT/spice/ldo_top.spice

* 20 uA at 1.2 V; a resistor draws nothing while vout is still at 0 V,
* where a current sink would pull vout below ground through the junctions
rload vout 0 60k

* at 20 uA VOUT settles within about 100 us of done, so the run ends 300 us
* after it, and post_calibration judges the last 100 us
.csparam tail_after_done=300u
.include $ROOT/benches/calibration.inc
.end
