trim search on the comparator's own decisions
.include $ROOT/spice/ldo_analog.spice

.param tramp=20u tfirst=260u tbit=60u tend=720u
.param t1={tfirst} t2={tfirst+tbit} t3={tfirst+2*tbit} t4={tfirst+3*tbit} t5={tfirst+4*tbit}
.param tr=10n thigh=10u

xdut vin 0 vout fb fb vb cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok 0 ldo_analog

* supply ramp, and 20 uA at 1.2 V through a resistor
vsupply vsup 0 pwl(0 0 {tramp} {vdd})
rsupply vsup vin 1
rload vout 0 60k

* bootstrap reference
vboot vbsrc 0 0.6
rboot vbsrc vb 10k

* trim, done and comparator clock through buffers on vout
vtrim4 t4src 0 dc 1.2
vtrim3 t3src 0 dc 0
vtrim2 t2src 0 dc 0
vtrim1 t1src 0 dc 0
vtrim0 t0src 0 dc 0
vdone donesrc 0 dc 0
vclock clksrc 0 pwl(0 0
+ {t1} 0 {t1+tr} 1.2 {t1+thigh} 1.2 {t1+thigh+tr} 0
+ {t2} 0 {t2+tr} 1.2 {t2+thigh} 1.2 {t2+thigh+tr} 0
+ {t3} 0 {t3+tr} 1.2 {t3+thigh} 1.2 {t3+thigh+tr} 0
+ {t4} 0 {t4+tr} 1.2 {t4+thigh} 1.2 {t4+thigh+tr} 0
+ {t5} 0 {t5+tr} 1.2 {t5+thigh} 1.2 {t5+thigh+tr} 0)
rtrim4 t4src t4in 1k
rtrim3 t3src t3in 1k
rtrim2 t2src t2in 1k
rtrim1 t1src t1in 1k
rtrim0 t0src t0in 1k
rdone donesrc donein 1k
rclock clksrc clkin 1k
xbuf4 t4in 0 0 vout vout trim4 sky130_fd_sc_hd__buf_2
xbuf3 t3in 0 0 vout vout trim3 sky130_fd_sc_hd__buf_2
xbuf2 t2in 0 0 vout vout trim2 sky130_fd_sc_hd__buf_2
xbuf1 t1in 0 0 vout vout trim1 sky130_fd_sc_hd__buf_2
xbuf0 t0in 0 0 vout vout trim0 sky130_fd_sc_hd__buf_2
xbufdone donein 0 0 vout vout done sky130_fd_sc_hd__buf_2
xbufclock clkin 0 0 vout vout cmp_clk sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vout) v(fb) v(vb) v(cmp) v(done)

* one stop 2 us after each comparator clock edge (t1 to t5 above)
stop when time = 262u
stop when time = 322u
stop when time = 382u
stop when time = 442u
stop when time = 502u
* a step of 200 ns gave the same decisions and fb to 0.1 uV as 50 ns at tt, in a
* third of the time; 500 ns missed the clock pulse at bit 4
tran 200n 720u uic

* search from the msb, keeping a bit while fb reads below vboot
let code = 16
let weight = 16
let bit = 4
while bit >= 0
  let level = 0.5
  let n = length(v(cmp)) - 1
  let level = v(cmp)[n] / v(vout)[n]
  if level > 0.2 & level < 0.8
    echo "trim: no comparator decision at bit $&bit"
    quit 1
  end
  if level >= 0.8
    let code = code - weight
    alter vtrim$&bit dc = 0
  end
  let bit = bit - 1
  let weight = weight / 2
  if bit >= 0
    let code = code + weight
    alter vtrim$&bit dc = 1.2
  else
    alter vdone dc = 1.2
  end
  resume
end

let fbdiff = v(fb) - v(vb)
meas tran fb_at_bit4 find fbdiff at=259.9u
meas tran fb_at_bit3 find fbdiff at=319.9u
meas tran fb_at_bit2 find fbdiff at=379.9u
meas tran fb_at_bit1 find fbdiff at=439.9u
meas tran fb_at_bit0 find fbdiff at=499.9u
meas tran vout_reset avg v(vout) from=240u to=259u
meas tran vout_final avg v(vout) from=690u to=719u
meas tran fb_final avg fbdiff from=690u to=719u

let error = 100 * abs(vout_final - 1.2) / 1.2
let untrimmed = 100 * (vout_reset - 1.2) / 1.2
echo "vout_err_pct = $&error"
echo "vout_untrimmed_pct = $&untrimmed"
echo "code = $&code"
echo "vout_final_v = $&vout_final"
let mv = 1000 * fb_at_bit4
echo "fb_minus_vboot_bit4_mv = $&mv"
let mv = 1000 * fb_at_bit3
echo "fb_minus_vboot_bit3_mv = $&mv"
let mv = 1000 * fb_at_bit2
echo "fb_minus_vboot_bit2_mv = $&mv"
let mv = 1000 * fb_at_bit1
echo "fb_minus_vboot_bit1_mv = $&mv"
let mv = 1000 * fb_at_bit0
echo "fb_minus_vboot_bit0_mv = $&mv"
let mv = 1000 * fb_final
echo "fb_minus_vboot_final_mv = $&mv"
.endc
.end
