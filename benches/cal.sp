calibration at 20 uA
.include $ROOT/spice/ldo_top.spice
.param load=20u
.include $ROOT/benches/calibration.inc
.end
