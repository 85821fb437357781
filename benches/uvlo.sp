threshold and supply current of the dropout flag

* vout held at its regulated level, vin swept through the threshold and back
vsupply vinsrc 0 pwl(0 1.2 1m 1.6 2m 1.2 2.01m {vdd})
rsupply vinsrc vin 1
.param vlogic = 1.2
vregulated vout 0 {vlogic}

* vboot swept out and back once done is low again, VIN at the corner's supply,
* then removed under a second done, whose fall stands for a later reset
vboot vbsrc 0 pwl(0 0.6 2.8m 0.6 3.3m 0 3.8m 0.6 3.9m 0.6 3.90001m 0)
rboot vbsrc vb 10k
cboot vb 0 10p

* done from the logic's buffer on vout, raised after the sweep and lowered again
vdone donesrc 0 pwl(0 0 2.2m 0 2.20001m {vlogic} 2.6m {vlogic} 2.60001m 0 3.85m 0 3.85001m {vlogic}
+ 4m {vlogic} 4.00001m 0)
rdone donesrc done 1k

xdut vin vout 0 vb done vin_ok ldo_uvlo

* a step of 200 ns moved the thresholds by under 5 uV from 100 ns at tt
.tran 200n 4.4m

.control
set num_threads=1
run
meas tran rise_v find v(vin) when v(vin_ok)=0.6 rise=1
meas tran fall_v find v(vin) when v(vin_ok)=0.6 fall=1
meas tran vin_search avg i(vsupply) from=2.1m to=2.2m
meas tran vout_search avg i(vregulated) from=2.1m to=2.2m
meas tran vin_done avg i(vsupply) from=2.4m to=2.5m
meas tran vout_done avg i(vregulated) from=2.4m to=2.5m
meas tran flag_low_v max v(vin_ok) from=0 to=0.4m
meas tran boot_fall_v find v(vb) when v(vin_ok)=0.6 fall=1 td=2.7m
meas tran boot_rise_v find v(vb) when v(vin_ok)=0.6 rise=1 td=3.3m
meas tran unpark_t when v(vin_ok)=0.6 fall=1 td=4m
let threshold_rise_v = rise_v
let threshold_fall_v = fall_v
let search_vin_na = -vin_search * 1e9
let search_vout_na = -vout_search * 1e9
let done_na = -(vin_done + vout_done) * 1e9
let boot_threshold_fall_v = boot_fall_v
let boot_threshold_rise_v = boot_rise_v
let boot_unpark_us = (unpark_t - 4m) * 1e6
print threshold_rise_v threshold_fall_v search_vin_na search_vout_na done_na flag_low_v
print boot_threshold_fall_v boot_threshold_rise_v boot_unpark_us
.endc
.end
