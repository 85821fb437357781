# icefloe-ldo datasheet

icefloe-ldo is a capacitor-less low-dropout regulator for the always-on domain of a wearable chip, in SKY130 (sky130A). It supplies 1.2 V at up to 100 uA from a 1.5 V to 1.95 V rail between 0 C and 70 C, and draws 1.13 uA of its own at typical once calibrated. At power-up it trims its reference with a 5-bit successive-approximation search against the chip's bootstrap bandgap, which is powered only while the chip boots, and then holds the code in the always-on domain. No fuse, tester trim or external capacitor is needed.

The reference is a supply-cancelling current source. Two self-biased beta multipliers with res_xhigh_po resistors give I1 (cascoded) and I2 (plain, and more supply-sensitive), and a subtracting mirror forms Iref = I1 - a*I2 with a = 0.147, which nulls the first-order supply slope of Iref (A 0.5V, pico-watt, 0.06%/V / 0.03%/V low supply sensitive current/voltage reference without using amplifiers and resistors, section II.A). Iref flows through a diode of four nfet_01v8_lvt units on a 5-bit binary-weighted res_xhigh_po ladder to give Vref near 0.6 V. The diode is the low-threshold variant of the nfet_01v8 that the specification names. In moderate inversion its Vgs falls about 0.5 mV/C, which the ladder's PTAT part nulls near 0.6 V, where a standard diode falls about 0.8 mV/C and would need about 0.67 V. A five-transistor error amplifier, Miller-compensated through 20 pF of MIM capacitance with a nulling resistor, drives a pfet_01v8 pass device, and a compensated divider feeds VOUT/2 back. A StrongARM comparator compares the divider tap with the bandgap during the search, and a dropout flag holds the search until VIN is high enough for the loop to regulate. The calibration logic is synthesised from SystemVerilog on sky130_fd_sc_hd and runs from VOUT. A tester can read the code, force any code and hand back to the found one, and a low-power mode turns the error amplifier off between short windows once the code is final.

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

| Block | Contents |
|---|---|
| ldo_core | The reference (ldo_ref), the Vref ladder (ldo_vref), a 1.8 pF Vref filter and the bleed, drawn and extracted |
| ldo_ea | nfet_01v8_lvt input pair, pfet mirror, 20 pF Miller capacitor with a 150 kOhm nulling resistor, pass-gate clamp, tail of 200 nA plus a share of the pass current capped near 5 uA, tail lift on a rise of VOUT and rectified tail boost on a fall, sleep input (ea_sleep) of the low-power mode |
| ldo_pass | pfet_01v8 pass device of 100 fingers of 1/0.25 um, divider of 2 x 3 MOhm res_xhigh_po at 1.41 um with 5 pF across each half, 100 pF on VOUT |
| ldo_uvlo | Dropout flag: a divider of 3/7 of VIN against vboot in a five-transistor lvt comparator on VOUT with its own 100 nA bias, a second such comparator that holds vboot against the divider's VIN/7 tap, and a pull-down of about 10 nA on vboot, all cut off at their ground ends while hold is high |
| ldo_cmp | StrongARM comparator with 20 um2 lvt input devices and a set-reset latch that settles out low |
| ldo_cal | Reset synchroniser, vin_ok synchroniser, search, comparator clock, tester override of the code, window counter of the low-power mode and the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | 1.5 V to 1.95 V |
| vss | ground | |
| vout | output | 1.2 V, 0 to 100 uA, up to 150 pF of extra load capacitance |
| clk | input, VOUT domain | 32.768 kHz, needed until done and while lp_en is high |
| rst_n | input, VOUT domain | Active low, asserted asynchronously. It may rise as soon as VOUT is up; done follows rst_n by 31 clock cycles, so for done within 1.5 ms of the supply ramp's end rst_n must rise within about 0.55 ms of it. VOUT stays near 0 V until the reference's bias arrives, near VIN = 1.2 V at tt and at the end of a 100 us ramp to 1.5 V at slow, and is in regulation within 50 us of that. It must not pulse once vboot has been powered down. |
| vboot | input, analog | Bootstrap bandgap, 0.6 V through 10 kOhm, valid from rst_n rising until done; the dropout flag and the comparator both read it, and the search waits for it |
| test_en | input, VOUT domain | Tester override, low in the application. While high the ladder takes test_code[4:0], the half-LSB segment is in, the bleed is off, the dropout flag is parked high, the comparator is not clocked and the search is held at code 10000 |
| test_code[4:0] | input, VOUT domain | Code put on the ladder while test_en is high |
| lp_en | input, VOUT domain | Low-power mode, acted on after done only. While high the error amplifier is on for the first 2 of every 16 clock cycles |
| done | output, VOUT domain | High once the code is final |
| trim[4:0] | output, VOUT domain | Code on the ladder, through buffers on VOUT: the search's code, or test_code[4:0] while test_en is high |

## Operation

The reference starts by itself as VIN ramps. Until its bias arrives, the pass gate is held within about 0.45 V of VIN, so the pass device is off and VOUT stays near 0 V rather than following VIN. The bias then releases the hold and a soft start, which clips the amplifier's reference at a node rising through 6.9 MOhm on 1.8 pF (12 us). The clip is needed because the starting core's Vref overshoots to about 0.95 V while the ladder's inverters, on a VOUT near 0 V, give code 31. VOUT rises in a few microseconds once the amplifier has slewed the gate to the pass device's threshold, and the loop regulates at the reset code 10000 from then on. At slow, where the reference's bias arrives only at the end of a 100 us ramp, VOUT comes up about 46 us after the ramp and peaks at 1.283 V about 5 us after a reset released 50 us after the ramp, because the step of fb as VOUT snaps up lifts Vref by about 22 mV through the input pair, which then settles over about 40 us. The peaks are given below (the clean-clone run of 1ee5507).

| Bench | tt | slow | fast |
|---|---|---|---|
| cal, 100 us ramp (V) | 1.2948 | 1.2836 | 1.2747 |
| calramp, 5 ms ramp (V) | 1.2950 | 1.2769 | 1.2756 |
| short, 10 Ohm for 200 us: mean current (mA) | 0.533 | 0.348 | 0.785 |
| short: overshoot on release (mV) | 3.6 | 5.2 | 3.3 |
| vboot bench, boot = 0 and open: worst VOUT error from rst_n to 5 ms after it (%) | 1.32 | 6.96 | 4.53 |

A current limit holds the pass device near 300 uA at slow with VOUT shorted, from a replica of one pass unit at twice its length, and rises with VOUT so that it stays clear of the load steps up to 100 uA. The limit also pulls the soft start down, so that VOUT comes back softly when a short is released. The short bench's figures are given in the characteristics. While rst_n is low the half-LSB segment of the ladder is shorted, the comparator clock is low and the bleed in ldo_core sinks about 4 uA from VOUT (3.2 uA at slow, 4.8 uA at fast), so that VOUT can follow a falling code within a slot even with no load.

The search runs only while VIN leaves the pass device room to regulate. ldo_uvlo compares 3/7 of VIN with vboot and raises vin_ok above 1.38 V of VIN at tt (1.35 V to 1.41 V over the corners with 10 mismatch samples each, uvlo bench). ldo_cal synchronises vin_ok over two clock edges and holds the code at 10000 while it is low. If it falls at any point before done, the logic returns to code 10000 on the third clock edge and starts again with a fresh settling period once it is back. After done the flag is switched off and ignored, and the code holds. At slow and 1.4 V the loop still regulates 20 uA to 100 uA within 1 mV, so decisions taken just above the threshold are valid.

The same flag holds the search while the bootstrap bandgap is missing. A second comparator in ldo_uvlo compares vboot with the divider's lowest tap, VIN/7 (0.21 V at 1.5 V, 0.28 V at 1.95 V), and vin_ok is high only while both comparators agree. A present vboot clears the highest threshold by about 0.32 V, and an absent one lies at least 0.14 V below the lowest wherever VOUT is up. While done is low a pull-down of about 10 nA (0.1 mV across the bandgap's 10 kOhm) holds an open vboot pin at a few millivolts, so an output stage that is powered down, or a line that was never connected, reads as absent. The detector's thresholds from the uvlo bench, with vboot ramped at 1.2 mV/us and 10 mismatch samples a corner, are given below.

| Corner | VIN/7 | vboot rising | vboot falling |
|---|---|---|---|
| tt | 0.257 V | 0.249 V to 0.263 V | 0.237 V to 0.251 V |
| slow | 0.214 V | 0.233 V to 0.247 V | 0.137 V to 0.160 V |
| fast | 0.279 V | 0.263 V to 0.276 V | 0.259 V to 0.272 V |

The falling thresholds at slow are lower because the pair starves its tail with both gates near 0.2 V, which delays the decision without changing its sign. Without vboot, done stays low, trim[4:0] stays at 10000, the half-LSB segment stays shorted and the bleed stays on, so VOUT holds the untrimmed level of the reset code (1.184 V at tt, 1.227 V at slow and 1.146 V at fast in the vboot bench) and the regulator draws 7.5 uA at tt. Once vboot arrives the search starts with a fresh settling period, and done follows about 31 clock cycles (0.93 ms to 0.97 ms) later, however late vboot comes. A later rst_n pulse after the bandgap has been powered down returns the code to 10000 and holds it there in the same way, rather than searching against nothing, so the found code is lost. The chip should keep vboot valid and clk running until done is high, and treat done still low 1.5 ms after vboot was made valid as a missing bootstrap reference, with VOUT at its untrimmed accuracy of about 7%.

With VIN already above the threshold, the search runs on the rising edges of clk after rst_n rises.

| Clock edge after rst_n rises | Event |
|---|---|
| 1 and 2 | Reset synchroniser |
| 3 to 10 | Settling at code 10000 |
| 11 to 14 | Bit 4: cmp_clk is high from edge 13 to edge 14, where the decision is read |
| 15 to 18, 19 to 22, 23 to 26, 27 to 30 | Bits 3 to 0 in the same way, each bit set at the start of its slot |
| 31 | done rises |

A bit is cleared when fb is above vboot at its decision. When done rises the half-LSB segment is inserted, which centres the quantisation error, the bleed turns off, cmp_clk stays low and the logic's clock stops in the clock gate, so the code and done hold until the next reset. At 32.768 kHz done comes 0.92 to 0.95 ms after the latest of rst_n rising, VIN crossing the threshold and vboot arriving. vboot may be removed once done is high.

The logic's inputs test_en, test_code[4:0] and lp_en are low in the application. Their effect over the power-up sequence is summarised below. hold is the internal net that inserts the half-LSB segment, turns the bleed off and parks the dropout flag high, and is done or test_en.

| Phase | test_en high | test_en falling | lp_en high |
|---|---|---|---|
| rst_n low | The ladder takes test_code at once, hold is high | The ladder returns to 10000, hold falls | No effect |
| Search (rst_n high, done low) | The ladder takes test_code at once and hold is high. A comparator pulse under way completes, a new one may start on the first or second clock edge and its decision is discarded, and from the third edge cmp_clk stays low and the search is held at 10000 | The search starts again from 10000 with a fresh settling period once the synchroniser clears, so done comes 31 cycles after test_en falls. vboot must still be valid | No effect |
| After done | The ladder takes test_code at once. done stays high | The ladder returns to the found code at once. done stays high and no search runs | The low-power mode (below) |

### Tester override

A tester reads the found code on trim[4:0] once done is high and test_en is low. To force a code it puts the code on test_code[4:0] and raises test_en, and the ladder takes it through the logic's multiplexer without waiting for a clock edge. test_code may then be changed freely, and each new code reaches the ladder at once. VOUT settles to the forced code's level as it would after done, because the half-LSB segment is in and the bleed is off while test_en is high. To hand back, the tester lowers test_en. After done the ladder returns to the found code at once, done stays high and the comparator is not clocked again, so vboot is no longer needed and test_code is ignored.

A forced code is meant for after done. If test_en is high before done, the search is held and restarts when test_en falls, and the dropout flag, which hold parks high, is read again from that moment on. The search then needs vboot as at power-up.

The model bench checks the override on the transistors after its calibration of ldo_top. It forces a code beside the found one, then 0, 16 and 31, holding each for 25 of the fitted loop time constants and at least 120 us (120 us at every corner, since the model's time constant leaves out Vref's filter), hands back with test_code left at 31, and compares VOUT at each forced code and after the hand-back with the model's VOUT at the same code with done high (row override_vout, at most 5 mV). The run fails if done falls, if the comparator is clocked or if vboot is present after the calibration. The model bench's runs in the clean-clone run of 1ee5507 gave the levels below.

| Corner | Found code | VOUT after calibration (V) | Code beside | VOUT there (V) | VOUT at 0 (V) | VOUT at 16 (V) | VOUT at 31 (V) | VOUT after the hand-back (V) | Worst error against the model (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17 | 1.2023 | 18 | 1.2139 | 0.9804 | 1.1897 | 1.3847 | 1.2023 | 0.612 (code 31) |
| slow | 13 | 1.1978 | 14 | 1.2083 | 1.0437 | 1.2324 | 1.4076 | 1.1977 | 0.348 (code 16) |
| fast | 19 | 1.1950 | 20 | 1.2139 | 0.9107 | 1.1522 | 1.3785 | 1.1950 | 0.248 (code 31) |

VOUT after the hand-back is read over the last 10 us of its hold, 110 us to 120 us after test_en falls, and sits within 0.11 mV of the calibrated level; the step of about 190 mV down from code 31 settles with the slow tail of Vref.

### Low-power mode

In the low-power mode the error amplifier and its bias are off between short windows, which leaves the reference, the divider and the pass device drawing current. ldo_cal drives ea_sleep from a counter of clk, with the amplifier on for the first 2 cycles (61 us) of every 16 (488 us). lp_en acts only once done is high. Raising it restarts the logic's clock in the clock gate, lp_en passes a two-stage synchroniser, the first window follows, and the first sleep begins on the fourth clock edge after the later of lp_en rising and done rising. The amplifier wakes at once when lp_en falls, without waiting for the clock, and the counter starts again from the first window the next time the mode is entered. clk must keep running while lp_en is high, because without it ea_sleep stays as it was.

In a sleep, ea_sleep blocks the 80 nA bias from ldo_core in series, so that the reference's copy stops drawing it as well. The amplifier's internal bias is cut from its diode and held on 1.8 pF, and the tail's sinks are cut from the pair in their drain, so the amplifier draws nothing while its bias and its fast paths stay in place. The gate clamp's own gate is grounded, because its 1 to 40 mirror would otherwise turn a fraction of a nanoampere of leakage into a pull on the pass gate. The pass gate then floats on the 20 pF compensation capacitor and follows VOUT, and what leaks out of it (about 50 pA at tt and 120 pA at fast) moves VOUT by 1 mV to 3 mV over a gap. The rectified boost needs no current, so a fast fall of VOUT still pulls the gate down in a sleep.

Because the floating gate makes the pass device a source follower from VIN, a step of the supply or of the load would move VOUT until the next window. Detectors drawing a few nanoamperes from the held bias therefore wake the amplifier within nanoseconds:

| Detector | Wakes on |
|---|---|
| Two comparators on fb against vref | fb about 25 mV outside vref, either way |
| Replica of the pass device against about 160 nA | a load above about 40 uA, with a threshold that falls with VOUT on a fast step |
| Copy of the gate clamp's sense node | the pass device starving, as after a fall of VIN at light load |
| The supply boost's node, 18 pF from VIN | a fast rise of VIN |

The amplifier stays on while any detector holds and for about 3 us after the last one clears, while 40 nA discharges 0.2 pF on the wake gate's output. The wake gate on VOUT drives the bias switch through a level shifter to VIN, which is awake by default and at power-up.

Between windows the loop does not regulate a slow change, so a small drift of load is corrected only in the next window, up to 427 us later. At no load the loop crosses near 9 kHz, so one window of 61 us corrects most but not all of an error, and the period of 16 cycles (32 cycles gave 31 mV at slow) keeps the ripple near 10 mV at slow. At tt and fast it is larger, and vout_lp, ripple included, bounds it. The mode is meant for the light load of the always-on domain while the chip sleeps, from 0 to 10 uA, where the amplifier's own current is a large part of the quiescent current. The reference and the divider stay on, and draw about 0.70 uA of the mode's current at tt.

The response of the mode to steps is given below, from the benches named, each at tt, slow and fast (the clean-clone run of 1ee5507). The step benches run at ngspice's trtol of 1, since at the default of 7 the time step passed over the fastest part of an undershoot.

| Case | Row | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| VIN 1.5 V to 1.95 V and back in 1 us, 1 uA | lp_line_step | 140.6 mV | 134.3 mV | 147.9 mV | 200 mV |
| The same at 10 uA | lp_line_step | 119.3 mV | 117.3 mV | 127.5 mV | 200 mV |
| 0 to 100 uA and back in 100 ns | lp_load_full | 199.6 mV | 189.7 mV | 207.7 mV, missed | 200 mV |
| Recovery within one period after it | lp_load_recovery | 0.49 % | 1.71 % | 0.12 % | 3% |
| 1 to 10 uA and back in 100 ns, seven phases | lp_step | 75.4 mV | 68.3 mV | 89.2 mV | 200 mV |
| VOUT after a drag to 0.5 V, end of the next window, worst of 1.5 V and 1.95 V | lp_wake_window | 0.23 % | 0.21 % | 0.31 % | 3% |
| The same after lp_en falls | lp_wake_exit | 0.30 % | 0.46 % | 0.32 % | 3% |
| Shifter's lowest output during the drag, 1.95 V | lp_wake_drag_shifter | -0.5 % of VIN, missed | -0.1 % of VIN, missed | 100.0 % of VIN | at least 50% |
| Shifter read asleep at power-up, highest VOUT, 1.5 V | lp_powerup_shifter | 0.043 V | 0.048 V | 0.026 V | 0.5 V |

The lp bench runs the mode on ldo_top after a calibration with no load: two whole periods at no load and steady levels at 1 uA and 10 uA (vout_lp), seven load steps between 1 uA and 10 uA, up and down, at phases spread over the window and the gap (lp_step), and an exit, an entry and an exit at 20 uA (lp_entry). The lpline bench steps VIN between 1.5 V and 1.95 V in 1 us, up and back, in a gap and inside a window, at 1 uA and 10 uA (lp_line_step). The lpload bench steps the load from 0 to 100 uA and back with 100 ns edges in a gap and just before a window (lp_load_full, lp_load_recovery). The lpwake bench drags VOUT to 0.5 V for 20 us in a gap and reads VOUT at the end of the next window and after lp_en falls (lp_wake_window, lp_wake_exit), and the shifter's state through the drag (lp_wake_drag_shifter). The lppowerup bench reads the shifter while VIN ramps from zero with the logic in reset (lp_powerup_shifter). The model bench takes the mode's quiescent current and its mean VOUT against the normal mode from one whole period of the mode on ldo_top at 20 uA, after the calibration (lp_iq_ua and lp_shift_mv).

## Electrical characteristics

VIN 1.5 V to 1.95 V, 0 C to 70 C, 20 uA load unless stated. Min and max are taken over the corners tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, high res and cap) and fast (ff, 1.95 V, 70 C, low res and cap), and over the mismatch samples where the row has them. Typ is the tt corner without mismatch. Every figure comes from `signoff run signoff/ldo.toml` in `.ci/run` on a clean clone of commit 1ee5507, except the comparator's offset and kick. That run ended SIGNOFF OPEN with two rows open in signoff/pending (lp_load_full and lp_wake_drag_shifter). The transistor figures are from ngspice with ldo_core extracted from its layout (capacitance only) and ldo_ea, ldo_pass, ldo_cmp and ldo_uvlo as schematics. The model rows compare the real-number model, fitted from its blocks at each corner, with the transistors.

| Parameter | Conditions | Min | Typ | Max | Unit | Row | Source |
|---|---|---|---|---|---|---|---|
| VOUT error after calibration | 20 uA, three corners | 0.180 | 0.192 | 0.420 | % | vout_cal, vout_cal_typ (at most 3) | transistors, extracted core |
| VOUT error after calibration, mismatch | 20 uA, 30 samples | 0.020 | | 1.060 | % | vout_cal_mismatch (at most 3) | transistors, extracted core |
| VOUT error after calibration, no load | three corners | 0.059 | 0.539 | 0.539 | % | vout_cal_noload (at most 3) | transistors, extracted core |
| VOUT error after calibration, slow supply ramp | 5 ms ramp, rst_n released at VIN = 1.08 V | 0.180 | 0.192 | 0.420 | % | vout_cal_ramp (at most 3) | transistors, extracted core |
| VOUT error at 0 C and 70 C after a calibration at 27 C | resistor coefficient in, 6 samples | 0.363 | | 0.873 | % | vout_temp (at most 3) | transistors, extracted core |
| VOUT error at the reset code | 30 samples | -6.80 | | +5.77 | % | vout_untrimmed (stretch, no limit) | transistors, extracted core |
| Final code | 30 samples | 10 | | 21 | | trim bench | transistors, extracted core |
| Time to done with VOUT in band | after the 100 us supply ramp, rst_n released 50 us after it | 0.968 | 0.968 | 0.968 | ms | done_time (at most 1.5) | transistors, extracted core |
| Highest VOUT from power-up through the calibration | 100 us ramp | 1.275 | 1.295 | 1.295 | V | vout_powerup_peak (at most 1.32) | transistors, extracted core |
| The same, slow supply ramp | 5 ms ramp | 1.276 | 1.295 | 1.295 | V | vout_powerup_peak_ramp (at most 1.32) | transistors, extracted core |
| Dropout flag threshold, VIN rising | 30 samples | 1.353 | | 1.411 | V | vin_ok_threshold (at most 1.45) | schematic of ldo_uvlo |
| VOUT error without vboot | vboot at 0 V or open, rst_n to 5 ms after it | 1.317 | 1.317 | 6.956 | % | vboot_absent (at most 7) | transistors, extracted core |
| Rising edges of done without vboot | the same | 0 | 0 | 0 | | vboot_absent_done (at most 0) | transistors, extracted core |
| VOUT error after calibration, vboot 1 ms late | 20 uA | 0.180 | 0.192 | 0.420 | % | vboot_late (at most 3) | transistors, extracted core |
| Quiescent current | no load, after done, 1.8 V, 27 C | | 1.147 | | uA | iq_typ (at most 2) | transistors, extracted core |
| Vref line sensitivity | 1.5 V to 1.95 V, 30 samples, extracted core | 0.0062 | | 0.144 | %/V | vref_line (at most 1.0) | extracted core |
| Load regulation | 20 uA to 100 uA at 1.5 V | 1.653 | 1.660 | 1.747 | mV | load_reg (at most 25) | transistors, extracted core |
| Undershoot | 1 to 50 uA in 100 ns, slow | | | 127.7 | mV | undershoot (at most 200) | transistors, extracted core |
| Undershoot after a release | 50 uA returning 100 us after a release to 0 | | | 127.7 | mV | undershoot_after_release (at most 200) | transistors, extracted core |
| Full-range load step | 0 to 100 uA and back in 100 ns, from no load settled | 172.4 | 180.2 | 192.2 | mV | load_step_full (at most 200) | transistors, extracted core |
| Line step | VIN 1.5 V to 1.95 V and back in 1 us, 1, 5, 20, 50 and 100 uA | 51.5 | 142.8 | 159.7 | mV | line_step (at most 200) | transistors, extracted core |
| Supply current, VOUT shorted | 10 Ohm to ground for 200 us, code 10000, done high | 0.348 | 0.533 | 0.785 | mA | short_current (at most 1) | transistors, extracted core |
| Overshoot when the short is released | the same | 3.3 | 3.6 | 5.2 | mV | short_recovery (at most 200) | transistors, extracted core |
| Phase margin | 1, 10 and 100 uA | 70.2 | 72.4 | 132.6 | deg | phase_margin (at least 45) | transistors, extracted core |
| Phase margin, no load | 0 uA | 31.2 | 60.0 | 60.0 | deg | phase_margin_noload (stretch, at least 45), missed at slow | transistors, extracted core |
| Reference start-up | both multipliers and Vref settled after the ramp | 42.04 | 51.55 | 67.25 | us | ref_startup_time (at most 100) | extracted core |
| Vref drift, resistor coefficient in | 0 C to 70 C at code 10000 | 21.9 | 21.9 | 37.5 | ppm/C | vref_drift_tc (at most 150) | extracted core |
| Vref drift, without the coefficient | 0 C to 70 C at a fixed code | 104.4 | 122.7 | 130.3 | ppm/C | vref_drift (stretch, at most 150) | extracted core |
| Supply rejection at DC | 20 uA | 56.3 | 62.5 | 62.5 | dB | psrr_dc (stretch, at least 55) | transistors, extracted core |
| Comparator idle current | clock low, operating point without hints | 0.019 | 0.048 | 3.66 | nA | cmp_idle_current (at most 10) | schematic of ldo_cmp |
| Comparator offset | 10 samples at tt, 1 sigma | | 1.98 | | mV | none | schematic of ldo_cmp |
| Comparator kick on fb | 10 samples at tt | 3.67 | | 3.71 | mV | none | schematic of ldo_cmp |
| Model against transistors, calibrated VOUT | 20 uA, same final code (17, 13 and 19) | 0.131 | 0.280 | 0.280 | mV | model_vout (at most 10) | model against transistors |
| Model against transistors, every code | closed loop, done high, 32 codes | 0.247 | 0.598 | 0.598 | mV | model_fit_error (at most 2) | model against transistors |
| Model against transistors, 0 C and 70 C | code held from 27 C, resistor coefficient in | 0.180 | 0.844 | 0.844 | mV | model_temp_error (at most 5) | model against transistors |
| Model against transistors, tester override | 20 uA, codes beside the found one, 0, 16 and 31, then the hand-back | 0.248 | 0.612 | 0.612 | mV | override_vout (at most 5) | model against transistors |
| Supply current, low-power mode | no load, 1.8 V, 27 C, whole periods | | 0.785 | | uA | iq_lp (at most 0.8); iq_lp_goal (stretch, at most 0.5), missed | transistors, extracted core |
| VOUT error, low-power mode | settled at 0, 1 and 10 uA, ripple included | 0.760 | 1.364 | 1.364 | % | vout_lp (at most 3) | transistors, extracted core |
| Load step, low-power mode | 1 to 10 uA and back in 100 ns, seven phases of the window and the gap | 68.3 | 75.4 | 89.2 | mV | lp_step (at most 200) | transistors, extracted core |
| Entry and exit, low-power mode | 20 uA | 0.117 | 0.146 | 0.173 | mV | lp_entry (at most 50) | transistors, extracted core |
| Supply step, low-power mode | 1 us steps, 1 uA and 10 uA, in a gap and a window | 117.3 | 140.6 | 147.9 | mV | lp_line_step (at most 200) | transistors, extracted core |
| Full load step, low-power mode | 0 to 100 uA in 100 ns, in a gap and before a window | 189.7 | 199.6 | 207.7 | mV | lp_load_full (at most 200), missed at fast | transistors, extracted core |
| Recovery after it | last 30 us of the next period | 0.12 | 0.49 | 1.71 | % | lp_load_recovery (at most 3) | transistors, extracted core |
| VOUT after a drag to 0.5 V | end of the next window, and 50 to 80 us after lp_en falls | 0.206 | 0.300 | 0.459 | % | lp_wake_window, lp_wake_exit (at most 3) | transistors, extracted core |
| Sleep shifter during the drag | lowest output, % of VIN | -0.52 | -0.52 | 99.98 | % | lp_wake_drag_shifter (at least 50), missed at tt and slow | transistors, extracted core |
| Sleep shifter at power-up | highest VOUT read asleep | 0.026 | 0.043 | 0.048 | V | lp_powerup_shifter (at most 0.5) | transistors, extracted core |
| Calibration bench failures | Icarus | | 0 | | | logic_bench (at most 0) | Icarus, RTL |
| Unknown outputs after reset | Icarus | | 0 | | | logic_reset (at most 0) | Icarus, RTL |
| Setup slack | ss_n40C_1v28 and ff_n40C_1v56, 5% derate | | 9139 | | ns | flow_setup_slack (at least 0) | OpenROAD, routed |
| Hold slack | the same | | 0.300 | | ns | flow_hold_slack (at least 0) | OpenROAD, routed |
| Routing and DRC violations | routed ldo_cal | | 0 | | | flow_violations (at most 0) | OpenROAD, routed |

The vout_temp figures are from 2 samples a corner, the configuration's count. The dropout flag's typ and its currents come from the uvlo bench (`signoff sim signoff/ldo.toml uvlo`): during the search it draws about 0.86 uA from VIN (0.62 uA at slow, 1.09 uA at fast) and 0.13 to 0.21 uA from VOUT, and once done is high at most 1.4 nA.

The comparator figures come from `signoff sim signoff/ldo.toml cmpos --corner tt --samples 10`. The comparator's own benches hold only ldo_cmp.

### Load capacitance

The phase margin stays at 45 deg or more with up to 150 pF of extra capacitance on VOUT, at every corner from 1 uA to 100 uA. At 220 pF it falls to 44.0 deg at fast and 1 uA. At light load the extra capacitance lowers the output pole and the margin falls, while at 100 uA it rises. The figures come from the stab bench with a capacitor added on VOUT, run by `make plots` (`signoff sim signoff/ldo.toml stab --samples 0 --at iload=1e-6,1e-5,1e-4 --at cextra=...`) at commit b8c1562.

| Extra capacitance (pF) | 0 | 22 | 47 | 100 | 150 | 220 | 470 | 1000 |
|---|---|---|---|---|---|---|---|---|
| tt, 1 uA | 72.2 | 68.0 | 64.0 | 57.2 | 52.5 | 47.5 | 37.2 | 28.3 |
| slow, 1 uA | 75.9 | 72.1 | 68.4 | 62.0 | 57.3 | 52.2 | 41.3 | 31.4 |
| fast, 1 uA | 69.7 | 65.1 | 60.7 | 53.7 | 48.9 | 44.0 | 34.2 | 26.1 |
| fast, 10 uA | 115.1 | 111.5 | 107.8 | 100.8 | 95.2 | 88.6 | 72.9 | 56.3 |
| slow, 100 uA | 73.6 | 80.0 | 85.9 | 94.5 | 99.6 | 104.1 | 109.8 | 110.4 |

![Phase margin against extra load capacitance](plots/load_capacitance.png)

## Typical curves

The curves are made by `make plots` at commit b8c1562, which runs the benches through `signoff sim` without mismatch at the three corners, on the extracted core, and draws them with matplotlib. Each plot carries the commit it was made at.

![Power-up and calibration at the three corners, 20 uA load](plots/powerup.png)

These curves predate the power-up hold, the soft start, the current limit and the supply boost, and were not redrawn. In this plot VOUT still follows VIN to 1.70 V at tt before the loop takes the gate, which the circuit no longer does (see Operation for its power-up peaks). rst_n is released at 0.15 ms, and the steps from about 0.5 ms to 0.85 ms are the search's trials.

![Load steps: 1 to 50 uA at slow, and 0 to 100 uA at the three corners](plots/loadsteps.png)

![Line step of VIN from 1.5 V to 1.95 V and back in 1 us at 1 uA](plots/linestep.png)

The line step is drawn at 1 uA on the circuit of that commit, before the supply boost, and the row's worst case is now elsewhere (see the characteristics). The code is held at 10000 in this bench, so each corner settles at its own untrimmed level.

![Loop gain and phase at 1 uA and 100 uA](plots/loopgain.png)

The loop is broken at the error amplifier's fb input, and the phase is that of -fb/fbin, so 0 deg at DC is negative feedback and the phase margin is 180 deg plus the phase where the gain crosses 0 dB.

![Vref against VIN at code 10000, extracted core](plots/vref_line.png)

## Trim transfer

![VOUT against the trim code with done high](plots/trim_transfer.png)

The plot comes from the model bench of `make plots` at commit b8c1562. The transistors' VOUT at each code is the closed loop of ldo_analog with the extracted core, settled at every code with done high and 20 uA, and the model's is computed from its block fits, which never see these runs. One code moves VOUT by 13.1 mV at tt, 11.7 mV at slow and 15.1 mV at fast, since the LSB is Iref times a res_xhigh_po segment and Iref is PTAT. Code 0 gives 0.91 V (fast) to 1.04 V (slow) and code 31 gives 1.38 V to 1.41 V, so the range covers the untrimmed spread of -6.55% to +5.18% with room on both sides. The model and the transistors differ by at most 0.50 mV at any code.

The model also carries the searches that are too many for the transistors. `make model-sweep` at commit 524f558 ran the whole search of ldo_cal around the model fitted at each corner 1000 times, with comparator offsets drawn with a fixed seed from a normal distribution of 1.98 mV at 1 sigma about the fitted offset. The worst calibrated error was +1.18% at tt, +1.62% at slow and -1.63% at fast, and every search ended within 3%. The same run read the model's trim transfer through the tester's override. The tables are in the project's Model sweep report, generated by that run.

## Real-number model

ldo_model computes VOUT from the circuit's equations. Iref comes from the reference and is scaled for VIN, temperature and resistor value. The ladder's resistance is walked up from ground, where each inserted segment adds its resistance and each shorted segment adds its switch's on-resistance at the switch's gate drive from VOUT. Vref is the diode's Vgs at Iref, with its PTAT slope and body effect, plus Iref times the ladder. VOUT is Vref less the amplifier's offset, divided by the divider's ratio and corrected for the loop's finite gain, with the load acting through the output resistance. The comparator trips at its fitted offset, and each decision kicks fb by its fitted kick. The model's done input is the hold net of ldo_analog, so a code forced through the override carries the half-LSB segment and no bleed, as in the circuit. While its ea_sleep input is high, the model's supply current is iq_sleep and its VOUT is shifted by sleep_shift, so that over a period of the low-power mode it gives the mode's mean current and VOUT.

| Parameter | Block simulated at the corner |
|---|---|
| Iref against VIN, temperature and resistor value, the bleed | extracted ldo_core with vref held at 0 V |
| Diode's Vgs against current, temperature and source voltage, each ladder segment with its switch | ldo_vref schematic fed by an ideal current (the core's extraction holds capacitance only) |
| Divider ratio | ldo_pass |
| Amplifier's offset, gain and output resistance | ldo_ea with ldo_pass, loop open |
| Comparator's offset and kick | ldo_cmp behind the divider's source impedance (cmpos bench) |
| Supply current less the load and mean VOUT against the normal mode while ea_sleep is high (iq_sleep, sleep_shift) | ldo_top after its calibration, over the sleep of the first whole period of the low-power mode |

The closed loop of ldo_analog at each of the 32 codes, a calibration at 27 C held at 0 C and 70 C with the resistor's coefficient, and the codes forced through the override on ldo_top are checks and are never fitted. The characteristics table gives the model's error against them. The mode's two parameters come from the same ldo_top run as the override check, and the model bench sets the model's mean VOUT and current over a whole period of the mode, window included, beside the transistors' (lp_shift_model_mv and lp_shift_mv, lp_iq_model_ua and lp_iq_ua). The model's calibration testbench runs the mode with lp_en high from power-up and fails if ea_sleep rises before done, and its check testbench forces a code after the calibration and fails unless the code, hold and done follow and VOUT returns within 0.1 mV after the hand-back with no comparator clock.

## Crossings

The shortest bench of each block was run once at the crossings of the specification's ranges that the three corners leave out, by `make crossings` at commit b8c1562, on the extracted core. Every figure with a limit met it (64 of 64).

| Crossing | Process | VIN | Temp | Res and cap | vref_line (%/V) | ref_startup_time (us) | phase_margin at 1 uA (deg) | phase_margin at 100 uA (deg) | undershoot (mV) | vout_cal (%) | done_time (ms) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.5 V | 0 C | low | 0.0769 | 47.25 | 69.82 | 79.90 | 147.8 | 0.066 | 0.968 |
| ss_hot_rc_high | ss | 1.95 V | 70 C | high | 0.0795 | 60.15 | 75.24 | 81.24 | 148.0 | 0.402 | 0.968 |
| ff_hot_vin_low | ff | 1.5 V | 70 C | typical | 0.1144 | 56.55 | 72.36 | 86.03 | 148.7 | 0.296 | 0.968 |
| ff_cold_rc_high | ff | 1.95 V | 0 C | high | 0.0414 | 59.55 | 75.91 | 77.67 | 110.0 | 0.125 | 0.968 |
| sf_cold | sf | 1.5 V | 0 C | typical | 0.0619 | 59.05 | 72.95 | 79.33 | 128.0 | 0.440 | 0.968 |
| sf_hot | sf | 1.95 V | 70 C | typical | 0.1007 | 51.85 | 72.68 | 87.40 | 139.4 | 0.344 | 0.968 |
| fs_cold | fs | 1.5 V | 0 C | typical | 0.0641 | 55.05 | 73.09 | 75.80 | 151.7 | 0.292 | 0.968 |
| fs_hot | fs | 1.95 V | 70 C | typical | 0.0855 | 49.95 | 73.15 | 84.19 | 174.6 | 0.317 | 0.968 |

The whole table, with the undershoot after a release and the comparator's offset and kick at each crossing, is in the project's Crossings report.

## Layout

ldo_core (the reference, the ladder with its switches, the Vref filter and the bleed) is drawn by a Magic script from the kit's device generators, with common-centroid mirror arrays, dummies at the ends of every array, all resistors as serpentines of equal 4.32 um res_xhigh_po stripes in one orientation, guard rings and every port labelled on metal. It is 180.4 um x 303.8 um (54,810 um2, read from the GDS of `make layout`), passes Magic's full DRC with 0 errors and matches its schematic in netgen. ldo_ea, ldo_pass and ldo_cmp are not drawn. The routed calibration logic is 67.9 um x 67.9 um (149 instances with taps, 18 flip-flops), from the reports of `make pnr` before the vin_ok synchroniser added two flip-flops.

![ldo_core layout](ldo_core_layout.png)

## Calibration logic timing

ldo_cal goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make pnr`) with a 32.768 kHz clock, a 5% derate, and the kit's lowest-voltage Liberty views, ss_n40C_1v28 for setup and ff_n40C_1v56 for hold. The clock gate is the kit's dlclkp cell, which the flow times through. In the clean-clone run above, the worst setup slack is 15245.4 ns at slow, on the cmp and vin_ok inputs against half the clock period, and an earlier run of the flow, before the vin_ok synchroniser, gave 15.0 ns for the longest register-to-register path. The worst hold slack is 0.297 ns at fast, on the reset synchroniser.

The logic runs from VOUT at 1.2 V, below the 1.28 V of the slowest view. An OpenSTA run on the routed netlist of `make pnr` with each ss -40 C view from 1.28 V to 1.76 V, made once outside the project's targets, gave a clock-to-Q of 2.81 ns at 1.28 V against 1.70 ns at 1.40 V, and an alpha-power fit through the six views puts the delays at 1.2 V at 1.67 to 1.82 times those at 1.28 V. The longest register-to-register path would then take about 30 ns, against a period of 30.5 us, so the setup margin covers the lower supply many times over. Hold slack grows as the supply falls (0.51 ns at 1.76 V, 1.95 ns at 1.28 V at ss), so the fast view bounds hold. The extrapolation was not simulated at the transistor level.

## Known limitations

**Vref drift.** With the resistor's temperature coefficient put back (drift_tc bench), Vref drifts by 22 to 38 ppm/C at code 10000 over the corners, and by 104 to 130 ppm/C in the locked drift bench without the coefficient. The drift is nulled at code 10000 only. Each code away from it adds about 1.7 mV of rise over 0 C to 70 C, so a part trimmed far from code 16 drifts more. The stretch goal of 150 ppm/C after trim is therefore missed for parts trimmed away from code 16, and at fast with the combined model set's coefficient. The vout_temp bench gives the worst VOUT after a calibration at 27 C (see the characteristics).

**Resistor temperature coefficient.** res_xhigh_po has no temperature coefficient under the model set that signoff uses. The drift_tc, vout_temp and model benches put it back by scaling each resistor body's length with the kit's device model coefficients (tc1 = -1.47e-3 /K, tc2 = 2.7e-6 /K2). The kit's combined model set writes tc1 = -2.47e-3 /K at 2000 Ohm/sq. With that coefficient the drift is 95.7 ppm/C at tt, 79.5 ppm/C at slow and 124.9 ppm/C at fast (drift_tc bench from zero, vref_tc_combined_ppm). An earlier bench that started from an operating point with VIN at 0 V let the resistor settle on a false point, where multiplier 1 seemed not to start at tt and 60 C. Every other temperature figure here, the cal, trim and loop benches, runs without the coefficient.

**Missing clock.** Without clk the search never starts. The code stays 10000 with the half-LSB segment shorted, done stays low and the bleed keeps drawing about 4 uA, so VOUT holds its untrimmed value (-2.89% to +6.03% over 30 samples) and the bleed adds about 3.9 uA (tt) to the quiescent current.

**Missing bootstrap reference.** Without vboot the search is held at code 10000 and done stays low (vboot bench, rows vboot_absent and vboot_absent_done), so VOUT has only the untrimmed accuracy of the reset code, within 7%, and the bleed keeps drawing about 4 uA. The logic gives no other sign of it than done staying low, and the chip must read done to find out.

**Light load.** With no load the phase margin is about 30 deg (stretch row, missed), and the bleed turning off at done rings for a few hundred microseconds with no load. From 1 uA the margin is 66 deg or more.

**Supply rejection.** The DC rejection meets the stretch goal of 55 dB at every corner through a cancellation: with the amplifier's 2/1 um mirror load its systematic offset moves against the reference's own line slope. The margin at fast is about 1 dB, and the figure is taken without mismatch.

**Low-power mode.** The mode draws 0.785 uA at tt, above its goal of 0.5 uA (stretch row iq_lp_goal, missed), because the reference in ldo_core (0.49 uA) and the divider (0.20 uA) stay on. Reaching the goal needs the reference cut or duty-cycled with Vref held, which is a change to the drawn core. Steps of VIN in the mode meet lp_line_step at 1 uA and 10 uA since the supply boost came in (up to 147.9 mV at fast), and a full load step from sleep misses lp_load_full at fast (below). A drag of VOUT to 0.5 V leaves the sleep level shifter asleep through the drag at tt and slow (row lp_wake_drag_shifter, in signoff/pending), although VOUT is back within 3% by the end of the next window and after lp_en falls. The wake that catches a step of VIN up in a gap depends on the wake gate holding its output after the detector clears, and single changes of device size away from it moved that step between 171 mV and 308 mV at tt during the design, so its margin is smaller than the figure shows. The adaptive tail's replica still draws about 1% of the load between windows.

**Full-range load step at fast.** load_step_full is 192.2 mV at fast against its limit of 200 mV, with the step benches at trtol = 1 (183.9 mV at the default trtol of 7 passed over the fastest part of the undershoot). From sleep the same step reaches 207.7 mV at fast, a miss of lp_load_full that stays open in signoff/pending: the load detector wakes the amplifier about 230 ns into the step, and the attempts in the failure notes gave at best 203.5 mV. At tt it is 199.6 mV, within 0.4 mV of the limit. A boost switch four times wider gave 173.0 mV for the awake step at fast but raised the error at power-up at slow above 7%, so it was not kept.

**Comparator latch under mismatch.** From an operating point without hints, 2 of 30 mismatch samples leave the comparator's set-reset latch at mid-supply, drawing 45 nA (slow) to 3.1 uA (fast) until the first comparator clock. From a supply ramp the latch always ends on a rail.

**Power-up.** From power-up through the calibration VOUT stays at or below 1.295 V at tt. At slow the highest value comes from the power-up itself, and at tt and fast from the search's trial of code 11000. At slow the reference's bias arrives only at the end of a 100 us ramp to 1.5 V, so VOUT comes up about 46 us later and is still settling from its peak when a reset released 50 us after the ramp rises. The vboot bench then reads 6.96% of error at slow against the 7% of vboot_absent, almost all of it the peak just after rst_n. A reset released earlier, or a faster ramp to a lower supply, would see VOUT still rising.

**Supply rejection above DC.** One of the three units of the divider's lower capacitor returns to VIN, so that a fast step of VIN moves fb at once and the amplifier acts before VOUT has moved. Between the divider's own corner near 10 kHz and the loop's crossover, a ripple on VIN reaches fb through that unit, so the rejection there is lower than at DC. It was not simulated.

**What the figures leave out.** The calibration logic runs as an event-driven model in the whole-circuit simulations, so its leakage is not in the quiescent current. ngspice's devices make no noise in a transient, so no figure includes noise.
