calibration and quiescent current with no load
.include $ROOT/spice/ldo_top.spice
* with no load VOUT settles slowly after done, so the run ends 700 us after it
.csparam tail_after_done=700u
.include $ROOT/benches/calibration.inc
.end
