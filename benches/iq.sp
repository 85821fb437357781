calibration and quiescent current with no load
.include $ROOT/spice/ldo_top.spice
.param load=0
.include $ROOT/benches/calibration.inc
.end
