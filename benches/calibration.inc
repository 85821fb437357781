* power-up and calibration of ldo_top; the including deck adds its load
* override and low-power mode at rest, the code read back on trim4 to trim0
* the including deck sets tail_after_done, the run's length after done, with .csparam
xdut vin 0 vout clk rst_n vb done 0 0 0 0 0 0 0 trim4 trim3 trim2 trim1 trim0 ldo_top

* supply ramp over 100 us
vsupply vsup 0 pwl(0 0 100u {vdd})
rsupply vsup vin 1

* 32.768 kHz clock with 10 ns edges
vclock clksrc 0 pulse(0 1.2 0 10n 10n 15.249u 30.518u)
rclock clksrc clk 1k

* rst_n released 50 us after the ramp
vreset rstsrc 0 pwl(0 0 150u 0 150.01u 1.2)
rreset rstsrc rst_n 1k

* bootstrap bandgap, powered down 20 us after done
vboot vbsrc 0 dc 0.6
rboot vbsrc vb 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(done) v(vb) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

stop when v(done) > 0.6
tran 100n 2.2m uic
delete all
let tdone = time[length(time) - 1]
let tremove = tdone + 20u
let tend = tdone + tail_after_done
stop when time = $&tremove
resume
delete all
alter vboot dc = 0
stop when time = $&tend
resume

wrdata calibration.dat v(vin) v(vout) v(done) v(vb) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
