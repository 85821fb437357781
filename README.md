# icefloe-ldo

icefloe-ldo is a capacitor-less 1.2 V low-dropout regulator for the always-on domain of a wearable chip, in SKY130. It runs from a 1.5 V to 1.95 V rail, supplies up to 100 uA between 0 C and 70 C, and draws under 2 uA of its own at typical. At power-up it trims itself against the chip's bootstrap bandgap, which is powered only while the chip boots, and then holds a 5-bit code, so the always-on domain needs no fuses and no tester trim.

The reference is a supply-cancelling current source. Two self-biased beta multipliers with res_xhigh_po give I1 (cascoded) and I2 (plain and more supply-sensitive), and a subtracting mirror forms Iref = I1 - a*I2 with a = 0.147 chosen to null the first-order supply slope of Iref. Iref flows through a diode of four nfet_01v8_lvt units in moderate inversion on top of a 5-bit binary-weighted res_xhigh_po ladder to give Vref near 0.6 V, filtered by 1.8 pF. The diode is the low-threshold variant of the nfet_01v8 that the specification names, because a standard diode's Vgs falls too fast with temperature for the ladder's PTAT part to null it at 0.6 V (doc/failures.md, Vref drift with the resistor's coefficient). A five-transistor error amplifier with Miller compensation drives a pfet_01v8 pass device, and a compensated divider feeds VOUT/2 back. The amplifier's tail is 200 nA plus a share of the pass current (capped near 5 uA), a lift when VOUT rises, a rectified boost when it falls and a second boost driven by a fall of VIN, and a unit of the divider's capacitor kicks fb with VIN, so that line and load steps stay within 200 mV at no more than 1.2 uA of quiescent current. At power-up the pass gate is held off until the amplifier's bias arrives and the amplifier's reference comes up through a soft start, and a replica of the pass device limits its current into a short. A StrongARM comparator compares the divider tap with the bandgap during the trim search, and its latch settles out low at power-up. A dropout flag holds the search until VIN is high enough for the loop to regulate. A tester can force any code through test_en and test_code[4:0] and hand back to the found one, and once the code is final a low-power mode runs the error amplifier in short windows only. The reference, the ladder and the bleed (ldo_core) are drawn and extracted, and every bench simulates the extracted core.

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
+--+---------------+  +-----^------+  fb  +----+--------+   |
   ^ trim[4:0], hold        | ea_sleep         | fb         |
   |                  +-----+--------+    +----v--------+   |
   +------------------+ ldo_cal      | cmp| ldo_cmp     |   |
            clk ----->| 5-bit search,<----+ StrongARM   |   |
          rst_n ----->| override,    +--->| on vout     |<--+-- vboot
        test_en ----->| low-power    |    +-------------+
 test_code[4:0] ----->| window,      |
          lp_en ----->| clock gate   |
           done <-----+ (on vout)    |
      trim[4:0] <-----+              |
                      +------^-------+
                             | vin_ok
                      +------+-------+
                      | ldo_uvlo     |<-- vin, vboot
                      | 3/7 VIN vs   |
                      | vboot, off   |
                      | while hold   |
                      +--------------+
```

| Cell | File | Contents |
|---|---|---|
| ldo_core | spice/ldo_core.spice | Drawn leaf (layout/ldo_core.tcl): ldo_ref, ldo_vref, the 1.8 pF Vref filter and the bleed that loads VOUT while hold is low |
| ldo_ref | spice/ldo_ref.spice | BM1 (cascoded) and BM2 beta multipliers, subtracting mirror, shared start-up, output copies |
| ldo_vref | spice/ldo_vref.spice | Diode of four nfet_01v8_lvt units on a res_xhigh_po ladder of equal stripes (R0, half-LSB, 1 to 16 LSB), NMOS shorting switches, one inverter per bit on VOUT |
| ldo_ea | spice/ldo_ea.spice | nfet_01v8_lvt pair, pfet mirror, 20 pF Miller capacitor with nulling resistor, pass-gate clamp, load-adaptive tail with its lift and rectified boost, sleep input (ea_sleep) for the low-power mode |
| ldo_pass | spice/ldo_pass.spice | pfet_01v8 pass device, 2 x 3 MOhm divider at 1.41 um with 5 pF across each half, 100 pF output capacitor |
| ldo_uvlo | spice/ldo_uvlo.spice | Dropout flag vin_ok: 3/7 of VIN against vboot, and vboot against VIN/7, in two small comparators on VOUT, with a weak pull-down on vboot, all switched off while hold is high |
| ldo_cmp | spice/ldo_cmp.spice | StrongARM latch with NAND set-reset output that settles out low, 20 um2 lvt input devices |
| ldo_analog | spice/ldo_analog.spice | The four leaves |
| ldo_logic | spice/ldo_logic.spice | ldo_cal in ngspice's d_cosim (Icarus), bridges with 10 ns edges, sky130_fd_sc_hd__buf_2 on every output |
| ldo_top | spice/ldo_top.spice | ldo_analog and ldo_logic |
| ldo_cal | rtl/ldo_cal.sv | Reset synchroniser, synchroniser of vin_ok that holds and restarts the search, 5-bit successive-approximation search, comparator clock, tester override of the code, window counter of the low-power mode, the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1) |
| ldo_model | model/ldo_model.sv | Real-number model built from the circuit's equations (Iref, the diode's Vgs, the ladder with its switches, the divider, the amplifier's gain and offset, the load and the comparator), with each parameter fitted by the model bench from its own block, and the low-power mode's current and mean VOUT while ea_sleep is high, fitted from the whole circuit |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.5 V to 1.95 V |
| vss | ground | |
| vout | output | 1.2 V, 0 to 100 uA |
| clk | input, VOUT domain | 32.768 kHz, needed until done and while lp_en is high |
| rst_n | input, VOUT domain | Active low, asserted asynchronously by the always-on power-on reset; it may rise as soon as VOUT is up, before VIN can be regulated |
| vboot | input, analog | Bootstrap bandgap, 0.6 V through 10 kOhm, valid from rst_n rising until done |
| test_en | input, VOUT domain | Tester override, low in the application. While high the ladder takes test_code[4:0], the half-LSB segment is in, the bleed is off and the search is held |
| test_code[4:0] | input, VOUT domain | Code put on the ladder while test_en is high |
| lp_en | input, VOUT domain | Low-power mode, acted on after done only. While high the error amplifier is on for 2 of every 16 clock cycles |
| done | output, VOUT domain | High once the code is final |
| trim[4:0] | output, VOUT domain | Code on the ladder: the search's code, or test_code[4:0] while test_en is high |

## Operation

The reference starts by itself as VIN ramps. The search runs only while vin_ok is high, which ldo_uvlo raises once 3/7 of VIN exceeds vboot (1.35 V to 1.41 V of VIN over the corners with mismatch) and vboot exceeds VIN/7, so that a bandgap held at 0 V, left open or not yet powered holds the search as a low VIN does. While vin_ok is low the code is held at 10000, and if it falls before done the search starts again from 10000 with a fresh settling period, so done comes 31 cycles after the latest of rst_n rising, VIN crossing the threshold and vboot arriving. Without vboot done stays low and VOUT keeps the untrimmed level of code 10000. After done the flag is off and ignored. While rst_n is low the code is 10000, the half-LSB segment is shorted and the bleed in ldo_core sinks about 4 uA from VOUT. Two clock cycles after rst_n rises the search waits 8 cycles, then for each bit from the MSB it sets the bit, waits 4 cycles, clocks the comparator once and clears the bit if fb is above vboot. After the LSB it raises done, which inserts the half-LSB segment, turns the bleed off, holds the comparator clock low and stops the logic's own clock. Done comes 31 cycles (about 0.95 ms) after rst_n is released. vboot may be removed once done is high.

A tester reads the code on trim[4:0]. It forces a code by raising test_en with the code on test_code[4:0], which the ladder takes at once through the logic's multiplexer, with the half-LSB segment in and the bleed off. After done the comparator is never clocked. After done, lowering test_en hands the ladder back to the found code at once, done stays high and no search runs, so vboot is no longer needed. Before done, test_en holds the search at code 10000 from its third clock edge (a comparator pulse under way completes), and lowering it starts a whole search, so done comes 31 cycles after test_en falls and vboot must still be valid.

In the low-power mode the error amplifier and its bias are off except for a window of 2 clock cycles (61 us) in every 16 (488 us). lp_en acts after done only. Raising it restarts the logic's clock, and the first sleep begins on the fourth clock edge after lp_en rises or done rises, whichever is later. The amplifier wakes at once when lp_en falls. clk must keep running while lp_en is high.

## Results

From `signoff run signoff/ldo.toml` and `signoff run signoff/core.toml`. The analog figures come from transistor simulations in ngspice, the model rows from the real-number model against the transistors, the logic rows from Icarus and the flow rows from OpenROAD. Every bench that holds ldo_core, alone or inside ldo_analog or ldo_top, simulates the core extracted from its layout; ldo_ea, ldo_pass, ldo_cmp and ldo_uvlo are schematics. The worst value over the corners tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, high res and cap) and fast (ff, 1.95 V, 70 C, low res and cap) is given, with mismatch where the row has samples. The run is named below the table.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vout_cal_typ, vout error after calibration, 20 uA load, typical | at most 3 % | 0.19138 % | tt | met on the schematic |
| vout_cal, vout error after calibration, 20 uA load | at most 3 % | 0.42013 % | fast | met on the schematic |
| vout_cal_mismatch, vout error after calibration, 20 uA load, with mismatch, whole circuit with its logic | at most 3 % | 1.0602 % | fast sample 9 | met on the schematic |
| vout_untrimmed, vout error before calibration (reset code), with mismatch | no limit | -0.39925 % | tt sample 1 | measured on the schematic (stretch) |
| done_time, DONE with Vout in band, after the supply ramp's end | at most 1.5 ms | 0.96819 ms | slow | met on the schematic |
| iq_typ, quiescent current, no load, calibration finished | at most 2 uA | 1.1466 uA | tt | met on the schematic |
| vref_line, vref line sensitivity, 1.5 to 1.95 V, drawn core | at most 1 %/V | 0.1436 %/V | fast sample 5 | met |
| load_reg, vout change from 20 uA to 100 uA at 1.5 V input | at most 25 mV | 1.747 mV | fast vdd=1.5 | met on the schematic |
| undershoot, undershoot for a 1 to 50 uA step with 100 ns edges | at most 200 mV | 127.7 mV | slow | met on the schematic |
| phase_margin, loop phase margin, 1 to 100 uA load | at least 45 deg | 70.16 deg | slow iload=0.0001 | met on the schematic |
| ref_startup_time, both beta multipliers and Vref settled after the supply ramp's end | at most 100 us | 67.25 us | slow | met |
| model_vout, model against transistors, calibrated Vout | at most 10 mV | 0.28 mV | tt | met on the schematic |
| logic_bench, self-checking calibration bench around the model, Icarus | at most 0 | 0 | tt | met |
| logic_reset, reset test, outputs unknown after reset, Icarus | at most 0 | 0 | tt | met |
| flow_setup_slack, worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 9139.1 ns | tt | met |
| flow_hold_slack, worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.3 ns | tt | met |
| flow_violations, routing and DRC violations of the routed logic | at most 0 | 0 | tt | met |
| vref_drift, vref drift after trim, 0 to 70 C | at most 150 ppm/C | 130.3 ppm/C | slow | met at a fixed code without the resistor's coefficient; missed after trim at codes away from 16 (stretch) |
| psrr_dc, supply rejection at DC | at least 55 dB | 56.291 dB | fast | met on the schematic (stretch) |
| vout_cal_noload, vout error after calibration with no load on VOUT | at most 3 % | 0.53923 % | tt | met on the schematic |
| undershoot_after_release, undershoot when 50 uA returns 100 us after a release to no load | at most 200 mV | 127.7 mV | slow | met on the schematic |
| line_step, vout deviation from its settled value for 1 us steps of VIN between 1.5 V and 1.95 V, 1 to 100 uA | at most 200 mV | 159.7 mV | slow iload=5e-06 | met on the schematic |
| load_step_full, worst undershoot or overshoot for 0 to 100 uA and back with 100 ns edges, from no load settled | at most 200 mV | 192.2 mV | fast | met on the schematic |
| phase_margin_noload, loop phase margin with no load | at least 45 deg | 31.21 deg | slow iload=0 | missed on the schematic (stretch) |
| cmp_idle_current, comparator supply current with the clock low, from its operating point without hints | at most 10 nA | 3.66 nA | fast | met on the schematic |
| vout_cal_ramp, vout error after calibration, 20 uA load, VIN ramping to the corner's supply in 5 ms with rst_n released at VIN = 1.08 V | at most 3 % | 0.42006 % | fast | met on the schematic |
| vin_ok_threshold, VIN at which the dropout flag rises, done low, VOUT at 1.2 V; the search must be able to start inside the input range | at most 1.45 V | 1.4112 V | slow sample 3 | met on the schematic |
| model_fit_error, model against the closed-loop transistors at 20 uA, VOUT at each of the 32 codes with done high | at most 2 mV | 0.59814 mV | tt | met on the schematic |
| model_fit_error_goal, goal for the model's VOUT at each code, tighter than model_fit_error | at most 1 mV | 0.59814 mV | tt | met on the schematic (stretch) |
| model_temp_error, model against transistors at 0 C and 70 C, code held from a calibration at 27 C, resistor coefficient in | at most 5 mV | 0.8439 mV | tt | met on the schematic |
| override_vout, model against transistors under the tester's override after a calibration, 20 uA: VOUT at forced codes 0, 16, 31 and one beside the found code, and after the hand-back | at most 5 mV | 0.61157 mV | tt | met on the schematic |
| vref_drift_tc, vref drift at code 10000, 0 to 70 C, res_xhigh_po scaled by the kit's tc1 and tc2 | at most 150 ppm/C | 37.548 ppm/C | fast | met |
| vout_temp, worst Vout error at 27, 0 and 70 C with the code of one calibration at 27 C, 20 uA load, res_xhigh_po scaled by the kit's tc1 and tc2 | at most 3 % | 0.87333 % | fast sample 2 | met on the schematic |
| iq_lp, supply current in the low-power mode with no load, over whole periods of the amplifier's window | at most 0.8 uA | 0.78492 uA | tt | met on the schematic |
| iq_lp_goal, goal for the supply current in the low-power mode with no load | at most 0.5 uA | 0.78492 uA | tt | missed on the schematic (stretch) |
| vout_lp, vout error in the low-power mode, ripple included, settled at 0, 1 and 10 uA | at most 3 % | 1.3636 % | tt | met on the schematic |
| lp_step, vout deviation from its level before a 1 to 10 uA step or its return, 100 ns edges, in the low-power mode in a gap, just before a window, inside one and just before its end | at most 200 mV | 89.207 mV | fast | met on the schematic |
| lp_entry, vout deviation from its normal-mode level at 20 uA on entering and leaving the low-power mode | at most 50 mV | 0.17293 mV | fast | met on the schematic |
| vboot_absent, worst Vout error from rst_n rising to 5 ms after it, vboot at 0 V or left open, 20 uA: the reset code held, within its untrimmed spread | at most 7 % | 6.9555 % | slow boot=1 | met on the schematic |
| vboot_absent_done, rising edges of done up to 5 ms after rst_n, vboot at 0 V or left open | at most 0 | 0 | tt boot=0 | met on the schematic |
| vboot_late, vout error after calibration, 20 uA, vboot arriving 1 ms after rst_n rises and removed 20 us after done | at most 3 % | 0.42006 % | fast boot=2 | met on the schematic |
| lp_line_step, vout deviation from its level before a 1 us step of VIN between 1.5 V and 1.95 V and back, in the low-power mode in a gap and inside a window | at most 200 mV | 147.9 mV | fast iload=1e-06 | met on the schematic |
| lp_load_full, vout deviation from its level before a 0 to 100 uA step or its return, 100 ns edges, in the low-power mode in a gap and just before a window | at most 200 mV | 207.7 mV | fast | missed on the schematic |
| lp_load_recovery, vout error against its level before each 0 to 100 uA step or return in the low-power mode, over the last 30 us of the period that follows it | at most 3 % | 1.711 % | slow | met on the schematic |
| lp_wake_window, vout error at the end of the next window after vout is dragged to 0.5 V for 20 us in a gap of the low-power mode | at most 3 % | 0.3126 % | fast vdd=1.95 | met on the schematic |
| lp_wake_exit, vout error 50 to 80 us after lp_en falls, following a drag of vout to 0.5 V in a gap of the low-power mode | at most 3 % | 0.4589 % | slow vdd=1.5 | met on the schematic |
| lp_wake_drag_shifter, lowest output of the amplifier's sleep level shifter, in % of VIN, from 2 us into each drag of vout to 0.5 V in a gap of the low-power mode; above half of VIN it reads awake | at least 50 % | -0.5187 % | tt vdd=1.95 | missed on the schematic |
| lp_powerup_shifter, highest vout at which the amplifier's sleep level shifter reads asleep while VIN ramps from zero in 100 us with the logic in reset | at most 0.5 V | 0.0482 V | slow vdd=1.5 | met on the schematic |
| vout_powerup_peak, highest VOUT from power-up through the calibration, 100 us ramp, 20 uA | at most 1.32 V | 1.2948 V | tt | met on the schematic |
| vout_powerup_peak_ramp, highest VOUT from power-up through the calibration, 5 ms ramp with rst_n released at VIN = 1.08 V, 20 uA | at most 1.32 V | 1.295 V | tt | met on the schematic |
| short_current, supply current averaged over a 200 us short of VOUT to ground through 10 Ohm, code 10000 with done high, 20 uA | at most 1 mA | 0.78491 mA | fast | met on the schematic |
| short_recovery, VOUT's overshoot over its settled level after the 10 Ohm short is released | at most 200 mV | 5.2295 mV | slow | met on the schematic |

The core's own configuration passed: DRC with 0 errors, LVS a unique match, capacitance extracted, vref_line met on the extracted core, and the planted ladder-tap fault caught by LVS.

The run was `.ci/run` on a clean clone of commit 92eced4 with ../shared beside it and an empty HOME, on 8 cores with no other run beside it. It was green: signoff/core.toml ended SIGNOFF PASS, and signoff/ldo.toml ended SIGNOFF OPEN with spec 44 of 46 items and faults 5 of 5, the two open rows standing in signoff/pending. lp_load_full misses at fast (207.7 mV against 200 mV, and 199.6 mV at tt), since from sleep the load detector wakes the amplifier about 230 ns into a full load step; lp_wake_drag_shifter misses at tt and slow, where the sleep shifter stays asleep through a drag of VOUT to 0.5 V while VOUT still recovers by the next window. The run took 35.5 minutes, over the 30 minutes that CI aims at. The datasheet and the design review quote the same run on commit 1ee5507 (39.4 minutes), whose circuit is the same; there the cal bench ran 700 us after done rather than 300 us and the lpwake bench stepped at 50 ns, and the lp post script took its levels from the first point of a span rather than from its start; its figures differ from these by at most 0.0002 points of % on the calibration rows, 0.004 points on the wake rows, 0.07 mV on the lp rows and 0.01 mV on model_vout. The step benches now run at ngspice's trtol of 1, which resolves their undershoots, so load_step_full reads 192.2 mV at fast where the default step control gave 183.9 mV. signoff marks a row "met on the schematic" when any cell of its bench is a schematic.

The comparator's offset is 1.98 mV at 1 sigma with a kick of 3.67 to 3.71 mV on fb, from `signoff sim signoff/ldo.toml cmpos --corner tt --samples 10` on the netlists of commit 98a7b81; ldo_cmp has not changed since. The extraction holds capacitance only, so the DC figures of calibration do not move with it; a comparison of the extracted core against its schematic was not rerun on the new diode.

## Use

Two commands cover normal work. The first runs a calibration from power-up at typical and prints the final code, the time to done and VOUT. The second runs the whole of CI: it draws the core, runs the project's own tests and `signoff run` on each configuration.

```
make cal CORNER=tt
make test
```

`make sim BENCH=loadstep CORNER=ss TEMP=0 VIN=1.5` runs any one bench (CORNER takes tt, ss or ff) and prints its figures, each tagged with the netlist that gave it (extracted where the bench holds ldo_core). `make sim` and `make cal` build the drawn core and the logic image first, and run the nominal case unless `SAMPLES=N` asks for N mismatch samples. `make cal CORNER=ff TEMP=70` calibrates at another corner. `make check` runs the project's own tests alone.

The drawn core has its own targets. `make layout` runs the Magic script layout/ldo_core.tcl and writes build/layout/ldo_core.gds, `make drc` runs Magic's full rules, `make lvs` extracts the layout and compares it with spice/ldo_core.spice in netgen, `make pex` extracts its capacitance, and `make layout-png` redraws doc/ldo_core_layout.png through KLayout. signoff/core.toml signs off the core alone: DRC, LVS, extraction and vref_line on the extracted core.

The model and the logic have theirs. `make model-check CORNER=tt` fits the real-number model from block simulations at that corner, runs the calibration on the model and on the transistors, and prints the figures tagged model or extracted. `make model-sweep` fits the model at the three corners and runs it over the whole trim transfer and a long spread of comparator offsets, and writes doc/model_sweep.md. `make logic` runs the calibration logic's self-checking bench and its reset test in Icarus, and `make pnr` takes ldo_cal through the stock OpenROAD flow in `$FLOW_HOME` and prints its slack and violations. `make plots` runs the benches for the datasheet's curves through `signoff sim` and redraws doc/plots/.

`make crossings JOBS=2` runs the shortest bench of each block once at the crossings of the specification's ranges that the signed corners leave out (crossings/crossings.toml), outside CI, and writes doc/crossings.md.

The project needs these tools on the path: `signoff`, ngspice 45 with the XSPICE d_cosim model and Icarus's ivlng.vpi, Icarus Verilog 13, Magic and netgen with the kit's setup files, Yosys and OpenROAD with the ORFS flow in `$FLOW_HOME`, make, and Python 3 with numpy, pytest and matplotlib. The sky130A kit is read from `$PDK_ROOT`. `make layout-png` needs the Python named by `$PYTHON_EXE`, which has the klayout module. `.ci/run` installs make, Python, numpy, pytest and matplotlib from Debian's packages.

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

## Benches

| Bench | Holds | Prints | Rows |
|---|---|---|---|
| cal | ldo_top from zero, 100 us ramp, clock, vboot, rst_n, 60 kOhm load (20 uA at 1.2 V) | t_done_ms, vout_err_pct, code, vout_peak_v | vout_cal_typ, vout_cal, vout_cal_mismatch, done_time, vout_powerup_peak |
| calramp | ldo_top as cal, with VIN ramping to the corner's supply in 5 ms and rst_n released at VIN = 1.08 V | vout_err_pct, code, vout_peak_v | vout_cal_ramp, vout_powerup_peak_ramp |
| uvlo | ldo_uvlo with VOUT at 1.2 V, VIN swept through the threshold and back, then done | threshold_rise_v, threshold_fall_v, currents during the search and after done | vin_ok_threshold |
| iq | ldo_top as cal, no load | iq_ua after done, vout_err_pct | iq_typ, vout_cal_noload |
| trim | ldo_analog, comparator clocked through a buffer, trim through buf_2 cells on VOUT, search in .control, 60 kOhm load | vout_err_pct, vout_untrimmed_pct, code, fb minus vboot at each decision | vout_untrimmed |
| linesens | ldo_core, VIN staircase from 1.5 V to 1.95 V | vref_ls_pct_per_v, (max - min) / (mean x 0.45 V) | vref_line |
| startup | ldo_core, VIN ramps of 1 ms and 10 us | t_settle_us | ref_startup_time |
| drift | ldo_core, 0 C to 70 C at a fixed code | vref_tc_ppm | vref_drift (stretch) |
| drift_tc | command: the drift bench with every res_xhigh_po length scaled for its temperature | vref_tc_ppm, and vref_tc_combined_ppm with the other model set's tc1 | vref_drift_tc |
| vout_temp | command: the trim search at 27 C on the comparator's own decisions, then the held code at 27, 0 and 70 C with the resistors scaled, 60 kOhm load | vout_err_pct, vout_span_mv, code | vout_temp |
| loadreg | ldo_analog at 1.5 V | dvout_mv, 20 uA to 100 uA | load_reg |
| loadstep | ldo_analog, 1 to 50 uA with 100 ns edges, and 50 to 0 to 50 uA with a 100 us gap | undershoot_mv, overshoot_mv | undershoot, undershoot_after_release |
| loadfull | ldo_analog from no load settled, 0 to 100 uA, back to 0 after 200 us and 100 uA again 100 us later, 100 ns edges | peak_mv | load_step_full |
| linestep | ldo_analog at 1, 5, 20, 50 and 100 uA, VIN 1.5 V to 1.95 V and back with 1 us edges | deviation_mv | line_step |
| stab | ldo_analog, loop broken at the amplifier's fb input, at 0, 1 and 100 uA | pm_deg, ugf_khz, gm_db | phase_margin, phase_margin_noload (stretch) |
| psrr | ldo_analog at 20 uA | psrr_dc_db | psrr_dc (stretch) |
| cmpos | ldo_cmp, inp through 1.5 MOhm and 10 pF, inn through 10 kOhm | offset_mv, kick_mv | none |
| cmpidle | ldo_cmp with its clock low, from an operating point without hints and from a supply ramp | supply_op_na, supply_ramp_na | cmp_idle_current |
| model | command: the fit of ldo_model from its blocks (Iref from ldo_core with vref held, the diode and ladder from ldo_vref fed by an ideal current, the divider from ldo_pass, the amplifier with ldo_pass in open loop, the comparator from the cmpos bench), the closed loop of ldo_analog at every code and at 0 C and 70 C as checks, the calibration on the model in Icarus and on ldo_top in ngspice. The same ldo_top run then goes on with one period of the low-power mode, whose sleep gives the model's iq_sleep and sleep_shift, and with the tester's override: a code beside the found one, then 0, 16 and 31, each held for 25 of the fitted loop time constants, and the hand-back | vout_error_mv, fit_error_mv, temp_error_mv, both final codes, the smallest decision margin, the fitted parameters, override_error_mv with VOUT at each forced code and after the hand-back, the mode's quiescent current and mean VOUT shift on the transistors and on the model | model_vout, model_fit_error, model_temp_error, override_vout |
| lp | ldo_top after a calibration with no load, lp_en high: two periods at no load, steady 1 uA and 10 uA, seven steps between 1 uA and 10 uA with 100 ns edges at phases spread over the window and the gap, an exit, an entry and an exit at 20 uA | iq_lp_ua, vout_lp_pct, lp_step_mv, lp_entry_mv, the window and period, each step's phase | iq_lp, iq_lp_goal (stretch), vout_lp, lp_step, lp_entry |
| lpline | ldo_analog at code 10000 with ea_sleep from the mode's window, VIN 1.5 V to 1.95 V and back with 1 us edges in a gap and inside a window, at 1 uA and 10 uA | lp_line_mv, and each step's deviation | lp_line_step |
| lpload | ldo_analog as lpline, 0 to 100 uA and back with 100 ns edges in a gap and just before a window | lp_load_mv, lp_load_recovery_pct | lp_load_full, lp_load_recovery |
| lpwake | ldo_analog as lpline, VOUT dragged to 0.5 V for 20 us in a gap through a switch, then lp_en falling, at 1.5 V and 1.95 V | lp_wake_window_pct, lp_wake_exit_pct, lp_wake_drag_enable_pct | lp_wake_window, lp_wake_exit, lp_wake_drag_shifter |
| lppowerup | ldo_analog from zero with the logic's buffers in reset, at 1.5 V and 1.95 V | lp_powerup_asleep_v | lp_powerup_shifter |
| vboot | ldo_top as cal, vboot held at 0 V, left open (1 TOhm, 10 pF, 1 GOhm from VIN), or arriving 1 ms after rst_n and removed 20 us after done | untrimmed_err_pct, done_rises, held_code, late_vout_err_pct | vboot_absent, vboot_absent_done, vboot_late |
| short | ldo_analog at code 10000 with done high, 20 uA, VOUT shorted through 10 Ohm for 200 us | short_current_ma, short_peak_ma, overshoot_mv | short_current, short_recovery |
| logic | command: the calibration bench around ldo_model and the reset test, in Icarus | failures, unknown_outputs | logic_bench, logic_reset |
| flow | command: ldo_cal through the stock OpenROAD flow on sky130_fd_sc_hd | setup_slack_ns, hold_slack_ns, route_violations | flow_setup_slack, flow_hold_slack, flow_violations |

Figures that need more than one ngspice measure are computed by the post scripts in scripts/, which have their own tests in tests/. Every bench that holds ldo_core, alone or inside ldo_analog or ldo_top, simulates the core extracted from the layout (signoff/ldo.toml names its GDS); ldo_ea, ldo_pass and ldo_cmp are simulated from their schematics.

## Notes

Under signoff's model set res_xhigh_po has no temperature coefficient. The drift_tc, vout_temp and model benches put it back by scaling each resistor body's length by 1 + tc1(T - 25) + tc2(T - 25)^2, with the kit's device model's tc1 = -1.47e-3 /K and tc2 = 2.7e-6 /K2 (scripts/res_tc.py). Vref does move with absolute resistance, because Iref rises as the resistors fall and the diode's Vgs follows Iref. The locked stretch row vref_drift leaves the coefficient out, and the project's row vref_drift_tc stands in for it. drift_tc also prints the drift with the other model set's tc1 (-2.47e-3 /K) as a sensitivity, 95.7 ppm/C at tt, 79.5 ppm/C at slow and 124.9 ppm/C at fast. The startup, drift and drift_tc benches start from zero, because from an operating point with VIN at 0 V the kit's resistor can settle on a false point that holds the reference off. The calibration logic runs as an event-driven model in d_cosim, so its own leakage is not in iq_ua. ngspice's devices make no noise in a transient, so no figure here includes noise.

At power-up the pass gate is held off until the amplifier's bias arrives, so VOUT no longer follows VIN, and from power-up through the calibration VOUT stays at or below 1.295 V at tt (rows vout_powerup_peak and vout_powerup_peak_ramp, at most 1.32 V). At slow the bias arrives only at the end of a 100 us ramp to 1.5 V, and VOUT is still settling from its peak when rst_n rises 50 us later, which is where vboot_absent has its worst value.

With mismatch the comparator's latch can still settle at mid-supply from an operating point without hints (2 of 30 samples in the cmpidle bench), which signoff/pending lists. From a supply ramp it always ends on a rail.

The datasheet, doc/datasheet.md, is the IP's reference manual, with the electrical characteristics over the corners, the typical curves, the trim transfer and the known limitations. Design failures met on the way are kept in doc/failures.md, the findings of the plan's review and of the first cut's netlists in doc/design_review.rst, the crossings in doc/crossings.md, the model's sweeps in doc/model_sweep.md and the drawn core in doc/ldo_core_layout.png.
