calibration and quiescent current with no load
.include $ROOT/spice/ldo_top.spice
.include $ROOT/benches/calibration.inc
.end
