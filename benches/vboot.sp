power-up with the bootstrap reference held at 0 V, left open or late
.include $ROOT/spice/ldo_top.spice

* override and low-power mode at rest, the code read back on trim4 to trim0
xdut vin 0 vout clk rst_n vb done 0 0 0 0 0 0 0 trim4 trim3 trim2 trim1 trim0 ldo_top

* 20 uA at 1.2 V, and nothing at 0 V
rload vout 0 60k

* supply ramp over 100 us
vsupply vsup 0 pwl(0 0 100u {vdd})
rsupply vsup vin 1

* 32.768 kHz clock with 10 ns edges
vclock clksrc 0 pulse(0 1.2 0 10n 10n 15.249u 30.518u)
rclock clksrc clk 1k

* rst_n released 50 us after the ramp
vreset rstsrc 0 pwl(0 0 150u 0 150.01u 1.2)
rreset rstsrc rst_n 1k

* bootstrap bandgap: boot = 0 holds it at 0 V, boot = 1 leaves it open, and
* boot = 2 powers it 1 ms after rst_n rises
* Open is a powered-down output stage (1 TOhm) with the line's 10 pF, which
* leaks 1 GOhm from VIN; without a pull-down the pin would drift through the
* window between VIN/7 and 3/7 of VIN for about 3 ms.
.param boot = 0
.param tarrive = {boot == 2 ? 1.15m : 1}
.param rstage = {boot == 1 ? 1e12 : 1}
vboot vbsrc vbremove pwl(0 0 {tarrive} 0 {tarrive + 1u} 0.6)
vremove vbremove 0 dc 0
rstage vbsrc vbline {rstage}
cline vbline 0 10p
rleak vin vbline 1g
rboot vbline vb 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(done) v(vb) v(vbsrc) v(rst_n) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* a done that rises removes vboot 20 us later, as the chip would, and the
* run goes on 700 us; otherwise it ends 5 ms after rst_n
stop when v(done) > 0.6
* at a 500 ns step the power-up at slow landed on a false state, VOUT at 2.35 V
* above a 1.5 V supply with 6.3 mA flowing back into it, and the run stopped on
* a time step too small; 200, 100 and 50 ns gave 6.955, 6.955 and 6.961% for
* vboot_absent there
tran 200n 5.15m uic
delete all
let tlast = time[length(time) - 1]
if tlast lt 5.15m
  let tremove = tlast + 20u
  let tend = tlast + 700u
  let vstep = -v(vbsrc)[length(time) - 1]
  stop when time = $&tremove
  resume
  delete all
  alter vremove dc = $&vstep
  stop when time = $&tend
  resume
end

wrdata vboot.dat v(vin) v(vout) v(done) v(vb) v(rst_n) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
