calibration at 20 uA
.include $ROOT/spice/ldo_top.spice

* 20 uA at 1.2 V; a resistor draws nothing while vout is still at 0 V,
* where a current sink would pull vout below ground through the junctions
rload vout 0 60k

.include $ROOT/benches/calibration.inc
.end
