# icefloe-ldo

icefloe-ldo is a capacitor-less 1.2 V low-dropout regulator for the always-on domain of a wearable chip, in SKY130. It runs from a 1.5 V to 1.95 V rail, supplies up to 100 uA between 0 C and 70 C, and draws under 2 uA of its own at typical. At power-up it trims itself against the chip's bootstrap bandgap, which is powered only while the chip boots, and then holds a 5-bit code, so the always-on domain needs no fuses and no tester trim.

The reference is a supply-cancelling current source. Two self-biased beta multipliers with res_xhigh_po give I1 (cascoded) and I2 (plain and more supply-sensitive), and a subtracting mirror forms Iref = I1 - a*I2 with a = 0.147 chosen to null the first-order supply slope of Iref. Iref flows through a diode-connected nfet_01v8 on top of a 5-bit binary-weighted res_xhigh_po ladder to give Vref near 0.6 V. A five-transistor error amplifier with Miller compensation drives a pfet_01v8 pass device, and a compensated divider feeds VOUT/2 back. A StrongARM comparator compares the divider tap with the bandgap during the trim search.

## Block diagram

```
              vin
               |
   +-----------+-------------------------------+
   |                       |                   |
+--+---------------+  +----+-------+      +----+--------+
| ldo_core         |  | ldo_ea     | gate | ldo_pass    |
|  ldo_ref  Iref,  +--> 5T OTA,    +------> pfet, 3M/3M +---+--- vout
|   ibias, bleed   |  | Cc, Rz,    |      | divider,    |   |
|  ldo_vref ladder +--> gate clamp <------+ 100 pF      |   |
+--+---------------+  +------------+  fb  +----+--------+   |
   ^ trim[4:0], done                           | fb         |
   |                  +--------------+    +----v--------+   |
   +------------------+ ldo_cal      | cmp| ldo_cmp     |   |
            clk ----->| 5-bit search,<----+ StrongARM   |   |
          rst_n ----->| clock gate   +--->| on vout     |<--+-- vboot
           done <-----+ (on vout)    |    +-------------+
                      +--------------+
```

| Cell | File | Contents |
|---|---|---|
| ldo_core | spice/ldo_core.spice | Leaf to be drawn: ldo_ref, ldo_vref and the bleed that loads VOUT while done is low |
| ldo_ref | spice/ldo_ref.spice | BM1 (cascoded) and BM2 beta multipliers, subtracting mirror, shared start-up, output copies |
| ldo_vref | spice/ldo_vref.spice | Diode on a res_xhigh_po ladder (R0, half-LSB, 1 to 16 LSB), NMOS shorting switches, one inverter per bit on VOUT |
| ldo_ea | spice/ldo_ea.spice | nfet_01v8_lvt pair, pfet mirror, 20 pF Miller capacitor with nulling resistor, pass-gate clamp |
| ldo_pass | spice/ldo_pass.spice | pfet_01v8 pass device, 2 x 3 MOhm divider at 1.41 um with 5 pF across each half, 100 pF output capacitor |
| ldo_cmp | spice/ldo_cmp.spice | StrongARM latch with NAND set-reset output, 20 um2 lvt input devices |
| ldo_analog | spice/ldo_analog.spice | The four leaves |
| ldo_logic | spice/ldo_logic.spice | ldo_cal in ngspice's d_cosim (Icarus), bridges with 10 ns edges, sky130_fd_sc_hd__buf_2 on every output |
| ldo_top | spice/ldo_top.spice | ldo_analog and ldo_logic |
| ldo_cal | rtl/ldo_cal.sv | Reset synchroniser, 5-bit successive-approximation search, comparator clock, clock gate |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.5 V to 1.95 V |
| vss | ground | |
| vout | output | 1.2 V, 0 to 100 uA |
| clk | input, VOUT domain | 32.768 kHz, needed until done |
| rst_n | input, VOUT domain | Active low, asserted asynchronously by the always-on power-on reset |
| vboot | input, analog | Bootstrap bandgap, 0.6 V through 10 kOhm, valid from rst_n rising until done |
| done | output, VOUT domain | High once the code is final |

## Operation

The reference starts by itself as VIN ramps. While rst_n is low the code is 10000, the half-LSB segment is shorted and the bleed in ldo_core sinks about 4 uA from VOUT. Two clock cycles after rst_n rises the search waits 8 cycles, then for each bit from the MSB it sets the bit, waits 4 cycles, clocks the comparator once and clears the bit if fb is above vboot. After the LSB it raises done, which inserts the half-LSB segment, turns the bleed off, holds the comparator clock low and stops the logic's own clock. Done comes 31 cycles (about 0.95 ms) after rst_n is released. vboot may be removed once done is high.

## Results

From `signoff run signoff/ldo.toml` on the schematics, every figure from a transistor simulation in ngspice. The run is named below the table. The worst value over the corners tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, high res and cap) and fast (ff, 1.95 V, 70 C, low res and cap) is given, with mismatch where the row has samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vout_cal_typ, VOUT error after calibration at 20 uA, typical | at most 3% | 0.31% | tt | met |
| vout_cal, the same at every corner | at most 3% | 0.31% | tt | met |
| vout_cal_mismatch, the same with 10 mismatch samples a corner | at most 3% | 0.82% | fast, sample 8 | met |
| vout_untrimmed, error at the reset code (stretch) | none | -4.4% to +4.9% | 30 samples | measured |
| done_time, done with VOUT in band after the ramp | at most 1.5 ms | 0.97 ms | slow | met |
| iq_typ, quiescent current after done | at most 2 uA | 1.21 uA | tt | met |
| vref_line, Vref line sensitivity (schematic of the core) | at most 1.0 %/V | 0.153 %/V | slow, sample 1 | met |
| load_reg, 20 to 100 uA at 1.5 V | at most 25 mV | 2.78 mV | fast | met |
| undershoot, 1 to 50 uA in 100 ns | at most 200 mV | 160 mV | slow | met |
| phase_margin, 1 to 100 uA | at least 45 deg | 67.1 deg | fast, 1 uA | met |
| ref_startup_time, both multipliers and Vref settled | at most 100 us | 53 us | slow | met |
| vout_cal_noload, calibration with no load | at most 3% | 0.59% | fast | met |
| undershoot_after_release, 50 uA back 100 us after a release | at most 200 mV | 160 mV | slow | met |
| vref_drift (stretch) | at most 150 ppm/C | 541 ppm/C | slow | missed |
| psrr_dc (stretch) | at least 55 dB | 55.4 dB | fast | met |
| model_vout, logic_bench, logic_reset, flow rows | | | | not built, pending |

The run was `signoff run signoff/ldo.toml` in `.ci/run` on a clean clone of commit dd7e9c7, which ended SIGNOFF OPEN. The trim search ended between codes 11 and 19 over its 30 samples, and the comparator's offset is 1.98 mV at 1 sigma with a kick of 3.7 mV (tt) to 4.3 mV (fast) on fb, from `signoff sim signoff/ldo.toml cmpos --samples 10` at those corners with the same comparator netlist.

## Use

Two commands cover normal work. The first runs a calibration from power-up at typical and prints the final code, the time to done and VOUT. The second runs the whole of CI, including the project's own tests and `signoff run`.

```
make cal CORNER=tt
make test
```

`make sim BENCH=loadstep CORNER=ss TEMP=0 VIN=1.5` runs any one bench (CORNER takes tt, ss or ff) and prints its figures, each tagged with the netlist that gave it (schematic today). `make cal CORNER=ff TEMP=70` calibrates at another corner. `make check` runs the project's own tests alone.

The project needs these tools on the path: `signoff`, ngspice 45 with the XSPICE d_cosim model and Icarus's ivlng.vpi, Icarus Verilog 13, make, and Python 3 with numpy and pytest. The sky130A kit is read from `$PDK_ROOT`. `.ci/run` installs make, Python, numpy and pytest from Debian's packages.

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

## Benches

| Bench | Holds | Prints | Rows |
|---|---|---|---|
| cal | ldo_top, 100 us ramp, clock, vboot, rst_n, 20 uA | t_done_ms, vout_err_pct, code, vout_peak_v | vout_cal_typ, vout_cal, done_time |
| iq | ldo_top as cal, no load | iq_ua after done, vout_err_pct | iq_typ, vout_cal_noload |
| trim | ldo_analog, comparator clocked through a buffer, trim through buf_2 cells on VOUT, search in .control | vout_err_pct, vout_untrimmed_pct, code, fb minus vboot at each decision | vout_cal_mismatch, vout_untrimmed |
| linesens | ldo_core, VIN staircase from 1.5 V to 1.95 V | vref_ls_pct_per_v, (max - min) / (mean x 0.45 V) | vref_line |
| startup | ldo_core, VIN ramps of 1 ms and 10 us | t_settle_us | ref_startup_time |
| drift | ldo_core, 0 C to 70 C at a fixed code | vref_tc_ppm | vref_drift (stretch) |
| loadreg | ldo_analog at 1.5 V | dvout_mv, 20 uA to 100 uA | load_reg |
| loadstep | ldo_analog, 1 to 50 uA with 100 ns edges, and 50 to 0 to 50 uA with a 100 us gap | undershoot_mv, overshoot_mv | undershoot, undershoot_after_release |
| stab | ldo_analog, loop broken at the amplifier's fb input | pm_deg, ugf_khz, gm_db | phase_margin |
| psrr | ldo_analog at 20 uA | psrr_dc_db | psrr_dc (stretch) |
| cmpos | ldo_cmp, inp through 1.5 MOhm and 10 pF, inn through 10 kOhm | offset_mv, kick_mv | none |

Figures that need more than one ngspice measure are computed by the post scripts in scripts/, which have their own tests in tests/.

## Not built yet

The drawn core, the real-number model, the logic's self-checking bench and reset test, the OpenROAD flow, and the faults planted in the model, layout and logic are not built yet. Each is listed in signoff/pending, together with the rows that wait for them.

## Notes

res_xhigh_po has no temperature coefficient in ngspice. Vref and VOUT depend on ratios of these resistors, so only the currents would move with the missing coefficient, and the drift figure leaves it out. The calibration logic runs as an event-driven model in d_cosim, so its own leakage is not in iq_ua. ngspice's devices make no noise in a transient, so no figure here includes noise.

Design failures met on the way are kept in doc/failures.md, and the findings of the plan's review in doc/design_review.rst.
