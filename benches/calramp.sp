calibration on a slow supply ramp with an early reset release
.include $ROOT/spice/ldo_top.spice

* override and low-power mode at rest, the code read back on trim4 to trim0
xdut vin 0 vout clk rst_n vb done 0 0 0 0 0 0 0 trim4 trim3 trim2 trim1 trim0 ldo_top

* 20 uA at 1.2 V, and nothing at 0 V
rload vout 0 60k

* supply ramp over 5 ms to the corner's supply
.param tramp = 5m
.param trelease = {tramp * 1.08 / vdd}
vsupply vsup 0 pwl(0 0 {tramp} {vdd})
rsupply vsup vin 1

* 32.768 kHz clock with 10 ns edges
vclock clksrc 0 pulse(0 1.2 0 10n 10n 15.249u 30.518u)
rclock clksrc clk 1k

* rst_n released where VIN crosses 1.08 V, as a power-on reset on VOUT would
vreset rstsrc 0 pwl(0 0 {trelease} 0 {trelease + 10n} 1.2)
rreset rstsrc rst_n 1k

* bootstrap bandgap, powered with the release of rst_n and removed 20 us after done
* by the second source, since alter cannot reach a pwl
vboot vbsrc vbremove pwl(0 0 {trelease} 0 {trelease + 1u} 0.6)
vremove vbremove 0 dc 0
rboot vbsrc vb 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(done) v(vb) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

stop when v(done) > 0.6
tran 200n 8m uic
delete all
let tdone = time[length(time) - 1]
let tremove = tdone + 20u
let tend = tdone + 700u
if tend lt 5.7m
  let tend = 5.7m
end
stop when time = $&tremove
resume
delete all
alter vremove dc = -0.6
stop when time = $&tend
resume

wrdata calibration.dat v(vin) v(vout) v(done) v(vb) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
