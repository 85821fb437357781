Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it and ran no simulation.
A second reading of the plan added cases 7 to 9, and runs of the benches on the first cut's netlists found cases 10 to 14.
An independent reading of the signed-off circuit, with runs of cases outside the benches, found cases 15 to 19.
A reading of the plan for the tester override and the low-power mode added cases 20 and 21, and runs of the mode's first cut found case 22.
An independent reading of the circuit with its two modes found cases 23 to 28, a run of a shorted output case 29, and runs of the line step between the row's loads case 30.
Each finding below holds its failing case, its severity, the fix taken into the design, and the bench or row that covers it.
The state column of cases 1 to 22 gives the clean-clone run of 9e8b76f, or the run named in it, and that of cases 23 to 30 the clean-clone run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Comparator kickback. The input pair's gate charge dips fb, which sits 1.5 MOhm behind a small node, by tens of mV for about 150 ns. Every decision then reads fb low, bits are kept and VOUT ends 20 mV or more high.
     - high
     - Each divider half carries about 5 pF of MIM capacitance with equal time constants, so fb sees 10 pF at beta 0.5 and the kick falls to about 1 mV. The offset is measured with the divider's impedance on inp.
     - trim bench (fb minus vboot at each decision), cmpos bench, vout_cal_mismatch
     - met, 0.731% at worst and the kick on fb 3.7 mV at tt
   * - 2
     - Quantisation. The search keeps the largest code with fb below vboot, so fb ends up to one LSB low. With a PTAT LSB of 13.3 mV at VOUT at 70 C the fast corner summed to 35.9 mV against 36 mV.
     - high
     - A half-LSB segment is shorted during the search and inserted when done rises, which centres the error.
     - vout_cal, vout_cal_mismatch at fast
     - met, 0.418% at worst
   * - 3
     - Divider mismatch. A 3 MOhm half at 0.35 um width gives 0.83% of ratio mismatch at 3 sigma, or 9.9 mV at VOUT.
     - high
     - The divider is drawn at 1.41 um width, about 0.22% at 3 sigma.
     - vout_cal_mismatch
     - met, 0.731% at worst
   * - 4
     - Trim range against the untrimmed spread. A 5.3 mV LSB at 0 C covered only 13.6% at slow, and the subtraction amplifies branch mismatch by 1/(1 - x).
     - medium
     - The LSB is 6.5 mV at Vref at 27 C, x is held at or below 0.25 and the mirrors are sized for sigma(Iref)/Iref of 2.5% or less.
     - vout_untrimmed (stretch), the trim bench's final code
     - codes 10 to 21 and untrimmed -6.55% to +5.18% over 30 samples
   * - 5
     - Model against transistors. One code is 10.6 to 14.9 mV at VOUT, above the 10 mV row, and a model without switch resistance, body effect and kickback splits codes.
     - medium
     - The model walks the ladder up from ground with each switch's on-resistance at its gate drive from VOUT, carries the diode's body effect, and takes the comparator's offset and kick from ldo_cmp behind the divider's source impedance. Each part is fitted from its own block (case 16).
     - model bench, model_vout
     - met, 0.269 mV at worst, with the model and the transistors ending on the same code at every corner; see case 16 for the model built from its blocks
   * - 6
     - A trim search that compares v(fb) with vboot in the control script never sees the comparator's offset or kickback.
     - medium
     - The trim bench clocks ldo_cmp through a real edge, reads its latched output and drives trim through buf_2 cells on VOUT. Only the decisions live in the control script.
     - vout_cal_mismatch
     - met, 0.884% at worst
   * - 7
     - With no load the pass gate winds up to VIN. At slow and 1.5 V a release from 50 uA to 0 leaves VOUT high until the gate reaches VIN, and 50 uA returning 100 us later pulls VOUT toward 0.5 V.
     - high
     - The pass gate is clamped near its no-load level in ldo_ea, so it cannot wind up.
     - loadstep bench, 50-0-50 uA case with a 100 us gap (row undershoot_after_release)
     - met, 135.7 mV at slow
   * - 8
     - Calibration with no load decides bits before VOUT has settled. Trying code 8 from 16 asks VOUT to fall 104 mV at 0.2 uA into 120 pF, which takes 61 us while the gate winds up, so the search can end at 7 instead of 10.
     - high
     - ldo_core sinks a bleed of a few uA from VOUT while done is low.
     - iq bench, which calibrates with no load (row vout_cal_noload)
     - met, 0.541% at worst
   * - 9
     - Line sensitivity from the sweep's two ends reads 0 %/V for a Vref that bows by 0.67% between them.
     - medium
     - The figure is (maximum - minimum) / (mean x 0.45 V) over a fine sweep from 1.5 V to 1.95 V.
     - linesens bench, vref_line
     - met, 0.1436 %/V at worst, extracted core
   * - 10
     - Power-up benches below ground. The calibration bench loaded VOUT with an ideal 20 uA sink, which pulled VOUT to -0.74 V at tt and done to -0.37 V through the drain junctions before the pass device turned on, so the logic, the comparator and the gate clamp started from states that silicon never shows.
     - high
     - Every power-up bench (cal, trim) loads VOUT through 60 kOhm, 20 uA at 1.2 V and nothing at 0 V, and the calibration post script refuses a run in which VOUT or done goes below -0.1 V.
     - cal and trim benches, post_calibration.py and its tests
     - fixed; vout_cal 0.418% at worst, vout_cal_mismatch 0.731%
   * - 11
     - Line step. At 50 uA a 1 us step of VIN from 1.5 V to 1.95 V lifted VOUT by 450 mV at slow and 448 mV at fast, and the step back pulled it 298 mV low. The pass device acted as a diode during the edge, the 400 nA tail needed about 30 us to slew the gate back, and Vref jumped 72 mV within the edge.
     - high
     - The amplifier's tail is 200 nA plus a share of the pass current capped near 5 uA, with a lift of about 100 nA on a rise of VOUT, and a 1.8 pF capacitor on vref in ldo_core holds its jump to 16 mV.
     - linestep bench, row line_step (at most 200 mV)
     - met, 185.7 mV at worst, now judged at 1, 50 and 100 uA (case 18)
   * - 12
     - Full-range load steps. From a settled no-load, 0 to 100 uA in 100 ns undershot 213 mV at slow and 236 mV at fast, the release overshot 239 mV and 263 mV, and 100 uA returning 100 us later undershot 222 mV.
     - medium
     - The same load-adaptive tail, with the boost capacitor reaching the tail through a rectifying lvt device, so that it adds current on a fall of VOUT only.
     - loadfull bench, row load_step_full (at most 200 mV), with iq_typ and phase_margin
     - met, 196.8 mV at worst (fast); iq_typ 1.128 uA, phase_margin 69.63 deg
   * - 13
     - Light-load stability. With no load the phase margin was 24 deg at tt, 29 deg at slow and 25 deg at fast, and the bleed switching off at done rang for several hundred microseconds.
     - low
     - Five recorded attempts on the tail and Rz traded the no-load margin against the 100 uA margin or the line step (doc/failures.md). The design keeps the 200 nA tail and 150 kOhm.
     - stab bench at iload = 0, stretch row phase_margin_noload (at least 45 deg)
     - missed, 30.51 deg at worst
   * - 14
     - Comparator power-up state. The set-reset latch had no defined state until first clocked, and an operating point without hints left both outputs near mid-supply, drawing 182 nA at tt and 1.74 uA at fast from VOUT.
     - low
     - Two of the latch devices are twice as wide, so the latch settles out low from an operating point. With mismatch 2 of 30 samples still settle at mid-supply, which signoff/pending lists.
     - cmpidle bench from an operating point without .ic or .nodeset, row cmp_idle_current (at most 10 nA)
     - met, 3.66 nA at worst; open under mismatch
   * - 15
     - Calibration before the loop regulates. At slow, VIN ramping 0 to 1.5 V in 5 ms with a 60 kOhm load and rst_n released at VIN = 1.08 V, the MSB was decided at VIN = 1.20 V with the pass device in dropout, done rose before the ramp's end on code 10000, and VOUT settled 4.82% high for good, since vboot is gone afterwards.
     - high
     - ldo_uvlo compares 3/7 of VIN with vboot in a small comparator on VOUT (1.35 V to 1.41 V over the corners with mismatch) and is switched off by done. ldo_cal synchronises its flag and holds or restarts the search from code 10000 and a fresh settling period whenever it is low before done.
     - calramp bench, row vout_cal_ramp at every corner; uvlo bench, row vin_ok_threshold with 10 samples a corner; logic_bench cases with the flag low at release, lost in every slot and lost after done; logic_reset with the flag unknown
     - met, 0.418% at worst (code 13 at slow), threshold 1.4095 V at worst
   * - 16
     - The model could not fail. Its fb table was read off the closed-loop run that the model bench then compared it with, so model_vout moved only when the two searches split codes, and rout, tau, iq and the kick never entered it.
     - medium
     - ldo_model computes Iref, the diode's Vgs, the ladder with each switch, the divider, the amplifier's gain and offset and the load, each fitted from its own block at the corner. The closed loop at every code and a calibration held at 0 C and 70 C are checks, never fits.
     - model bench, rows model_vout, model_fit_error (2 mV, goal 1 mV) and model_temp_error (5 mV) at every corner
     - met, 0.269, 0.501 and 0.820 mV at worst
   * - 17
     - Drift without the resistor's coefficient. signoff's model set drops res_xhigh_po's temperature coefficient, and with it put back the drift at tt was 374.6 ppm/C rather than 494, since Vref moves with absolute resistance through the diode's Vgs. A part calibrated at 27 C moved 2.1% to 2.3% at 0 C or 70 C.
     - medium
     - The drift_tc and vout_temp benches scale every res_xhigh_po length for its temperature. The Vref diode is four nfet_01v8_lvt units of 1.2/1 um in moderate inversion, whose Vgs falls slowly enough for the ladder's PTAT part to null it near 0.6 V, and r0 is 19 stripes.
     - rows vref_drift_tc (150 ppm/C) and vout_temp (3%, 2 samples a corner); the locked stretch row vref_drift without the coefficient
     - met, vref_drift_tc 37.55 ppm/C and vout_temp 1.02% at worst (clean-clone run of 9e8b76f); vref_drift 130.3 ppm/C. with the other model set's tc1, 95.7 ppm/C at tt from zero (case 27)
   * - 18
     - Line step at light load. The row was judged at 50 uA only, and at 1 uA the step of VIN back to 1.5 V pulled VOUT 216.8 mV low at slow, because the pass device turns off and the gate clamp's mirrors took about 10 us to act.
     - medium
     - The row runs at 1, 50 and 100 uA, and from case 30 also at 5 and 20 uA. The clamp's mirrors are 0.5/0.5 um units and its pull-down is 40 units.
     - linestep bench, row line_step at every corner and load
     - met, 185.7 mV at worst (slow, 1 uA)
   * - 19
     - Supply rejection at slow fell to 50.6 dB (54.3 dB at fast) when the adaptive tail's short replica came in.
     - low
     - The amplifier's mirror load is 2/1 um, at which its systematic offset moves against the reference's line slope.
     - psrr bench, stretch row psrr_dc
     - met, 56.12 dB at worst (fast), a cancellation of two slopes with about 1 dB of margin

Tester override and low-power mode
----------------------------------

The tester override and the duty-cycled amplifier were worked through against ldo_cal and ldo_analog case by case before the mode's circuit was built.
Each case below is the failure that the mode would show without its fix.
The state column gives the runs named in it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 20
     - Override without hold. A code forced while done is low would keep the half-LSB segment shorted and the bleed sinking about 4 uA, so VOUT under the override would sit half an LSB (5.0 mV to 6.5 mV) below the level the part keeps after done, and the comparator would go on clocking and kicking fb by 3.7 mV at each decision. A release before done would hand the ladder back to a search half way through its bits.
     - medium
     - ldo_cal raises hold (done or test_en) at once with test_en, which inserts the half-LSB segment, turns the bleed off, and parks the dropout flag high. A comparator pulse under way completes, because a pulse cut short could end the last bit on a half-made decision, and from the third clock edge cmp_clk stays low and the search is held at 10000, so a release before done starts a whole search. After done the release returns the found code at once with done high.
     - model bench on ldo_top after its calibration, at every corner: codes forced beside the found one and at 0, 16 and 31, then the hand-back (row override_vout, at most 5 mV); the logic bench's override cases (at rest, in reset, during the search, after done, at six points of the clock period; row logic_bench) and the planted fault that routes test_code[1] to trim[0]; the model's check testbench forces a code and hands back
     - met, 0.804 mV at worst (slow, code 16) in the clean-clone run of 9e8b76f; the planted multiplexer fault gave 3756 failures
   * - 21
     - Low-power mode during the search. With lp_en high before done the amplifier would sleep for 14 of every 16 cycles, while a bit is decided 4 cycles after its trial code is set. A trial from 16 to 8 asks VOUT to fall 104 mV, which takes tens of microseconds with the amplifier on (case 8), so decisions would be read on a VOUT left from the previous trial.
     - high
     - ldo_cal passes lp_en and done together through its synchroniser, so the mode starts on the fourth clock edge after both are high, and ea_sleep falls at once when lp_en falls. The window counter restarts from the first window each time the mode is entered.
     - the model's calibration testbench with lp_en high from power-up, which fails if ea_sleep rises before done; one whole period of the mode on ldo_top in the model bench
     - met in the clean-clone run of 9e8b76f (logic_bench 0 failures, with 51 low-power cases)
   * - 22
     - Held pass gate discharged between windows. With the amplifier's bias off, the gate clamp's 1 to 40 mirror turned the leakage of its sense device into 0.67 nA out of the floating pass gate at tt, and VOUT climbed about 30 mV/ms in every gap, at no load and at 20 uA. A bias switch driven from VOUT also let a dip of VOUT reach the bias in the normal mode, and line_step at slow and 1 uA went from 185.7 mV to 236.1 mV.
     - high
     - The clamp's gate is grounded in sleep, which leaves 50 pA out of the gate at tt and 120 pA at fast (1 mV to 3 mV over a gap). The bias switch's gate comes from a level shifter to VIN. The window is 2 clock cycles in 16, because at no load the loop crosses near 9 kHz and 2 in 32 left 31 mV of ripple at slow.
     - lp bench at every corner (rows iq_lp, vout_lp, lp_step, lp_entry), and every normal-mode row on the same benches with ea_sleep low
     - met in the clean-clone run of 9e8b76f: iq_lp 0.734 uA, vout_lp 0.912%, lp_step 134.1 mV, lp_entry 15.9 mV; the stretch goal iq_lp_goal (0.5 uA) is missed, since ldo_core alone draws 0.49 uA

Low-power mode under steps, missing bandgap, power-up and short
---------------------------------------------------------------

The cases below were found on the circuit with its two modes, each with its failing run.
The state column gives the clean-clone run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 23
     - Supply step in the low-power mode. At tt and code 10000, VIN stepping from 1.5 V to 1.95 V in 1 us during a gap lifted VOUT by 411 mV at 1 uA and 395 mV at 10 uA until the next window, and the step back pulled it 432 mV and 441 mV low. In sleep the pass gate floats on Cc and follows VOUT, so the pass device is a source follower from VIN, and a battery rail that sags while a radio transmits is the mode's normal supply.
     - high
     - The amplifier keeps its bias on a capacitor between windows, with its sinks cut from the tail, and four detectors wake it within nanoseconds: two window comparators on fb against vref, a replica of the pass current and a copy of the gate clamp's sense node, which sees the pass device starve when VIN falls.
     - lpline bench, row lp_line_step: steps up and back at 1 uA and 10 uA, in a gap and inside a window, at every corner
     - met in the clean-clone run of 1ee5507: 147.9 mV at worst (fast, 1 uA)
   * - 24
     - Full load step in the mode. At tt a step from 0 to 100 uA in 100 ns during a gap dropped VOUT by 374 mV to 0.816 V, where it stayed near 0.84 V.
     - high
     - The rectified boost acts in sleep, with a few nA through its switch so that its node stays primed, and the pass current's detector, whose threshold falls with VOUT, wakes the amplifier.
     - lpload bench, rows lp_load_full (200 mV) and lp_load_recovery (3% within one period), in a gap and just before a window
     - missed in the clean-clone run of 1ee5507: lp_load_full 207.7 mV at fast, 199.6 mV at tt and 189.7 mV at slow, open in signoff/pending after the attempts in the failure notes; recovery 1.71% at worst
   * - 25
     - Sleep level shifter. The shifter was a ratioed latch with a 0.42/0.15 um nfet from VOUT against a 0.42/1 um pfet with VIN across it. After the down-step of case 23, with VOUT at 0.75 V to 0.81 V, it could not flip, and three windows passed with the gate unmoved. At power-up it started asleep at tt and slow. ea_sleep was a combinational decode that could glitch.
     - high
     - The shifter is awake by default and is driven from the wake gate, and ea_sleep is registered. At power-up dozing carries its own 0.2 pF, so it cannot flip the shifter while VOUT rises fast.
     - lpwake bench, rows lp_wake_window and lp_wake_exit (VOUT within 3% in the next window and after lp_en falls, after a drag to 0.5 V), lp_wake_drag_shifter (the shifter during the drag), lppowerup bench, row lp_powerup_shifter; logic_bench case on the registered ea_sleep
     - lp_wake_window 0.31% and lp_wake_exit 0.46% at worst, lp_powerup_shifter 0.048 V, in the clean-clone run of 1ee5507; lp_wake_drag_shifter open in signoff/pending (asleep through the drag at tt and slow)
   * - 26
     - Missing bootstrap reference. With vboot at 0 V in the cal bench at tt, 3/7 of VIN beat 0 V, vin_ok rose at 200 us, the search ran, and the code ended at 00000 with VOUT at 0.980 V (-18.3%). An open vboot read the same through the comparator's ballast, and a later reset reran the search after the bandgap was gone.
     - high
     - ldo_uvlo also compares vboot with VIN/7, and a pull-down of about 10 nA holds an open pin low while done is low, so the search is held at code 10000 and done stays low until vboot is present. A planted fault swaps the detector's inputs.
     - vboot bench, rows vboot_absent, vboot_absent_done and vboot_late at every corner; fault vboot_detector_swapped
     - met in the clean-clone run of 1ee5507: vboot_absent 6.96% at worst (slow), no rise of done, vboot_late 0.42% at worst; the planted fault caught in the same run
   * - 27
     - Start-up benches from an operating point. At tt and 60 C, with tc1 at -2.47e-3 /K and VIN at 0 V, res_xhigh_po settled on a false point (r1t at 1.97e7 V) and Vref stayed at 0.17 V. From zero the same netlist starts, so the failure note that blamed the start-up stack was wrong, and a row read from such a point can be wrong either way.
     - medium (bench)
     - startup, drift and drift_tc start from zero, and their post scripts refuse a node beyond the supply. The failure note is corrected.
     - startup, drift and drift_tc benches; rows ref_startup_time, vref_drift, vref_drift_tc
     - met in the clean-clone run of 1ee5507: ref_startup_time 67.25 us and vref_drift_tc 37.55 ppm/C at worst, from zero; the other model set gives 95.7 ppm/C at tt
   * - 28
     - VOUT at power-up. VOUT followed VIN until the reference and the amplifier took the pass gate, to 1.69 V to 1.72 V at tt, 1.61 V at fast and 1.50 V at slow, at about 95 us of the 100 us ramp.
     - medium
     - The gate is held within 0.45 V of VIN until the bias is up, the amplifier's reference is clipped by a 12 us soft start on a 1.8 pF node that the input pair cannot lift. At slow VOUT comes up about 46 us after the ramp and peaks at 1.283 V just after a reset released 50 us after it.
     - cal and calramp benches, rows vout_powerup_peak and vout_powerup_peak_ramp (1.32 V) at every corner, with iq_typ, done_time and ref_startup_time
     - met in the clean-clone run of 1ee5507: 1.295 V at worst (tt, during the search; 1.284 V at slow at power-up)
   * - 29
     - VOUT shorted. A 10 Ohm short to ground for 200 us at code 10000 and 20 uA drew 9.5 mA at tt (18 mA peak) and 13.9 mA at fast, and on release VOUT overshot by 500 mV at tt and 634 mV at fast, to 1.79 V.
     - medium
     - A replica of one pass unit at twice its length limits the drive near 300 uA at slow with VOUT shorted, rising with VOUT, and the limit pulls the soft start down, so VOUT comes back softly.
     - short bench, rows short_current (1 mA) and short_recovery (200 mV) at every corner; the load steps up to 100 uA
     - met in the clean-clone run of 1ee5507: 0.785 mA (fast) and 5.2 mV (slow) at worst
   * - 30
     - Line step at mid load. line_step was judged at 1, 50 and 100 uA. At tt the step of VIN back to 1.5 V pulled VOUT 241 mV low at 3 uA, 260 mV at 5 uA, 243 mV at 10 uA and 212 mV at 20 uA.
     - high
     - 18 pF from VIN to a second boost node, switched into the tail like the rectified boost, draws about 8 uA from the tail during the fall, and one of the three units of the divider's lower capacitor returns to VIN, so that fb moves with the step and the burst reaches the gate side. The boost node also wakes the amplifier on a rise of VIN in the low-power mode.
     - linestep bench at 1, 5, 20, 50 and 100 uA, row line_step at every corner
     - met in the clean-clone run of 1ee5507: 159.7 mV at worst (slow, 5 uA)
   * - 31
     - Step benches under-resolved. The step benches ran at ngspice's default trtol of 7, where the time step passed over the fastest part of an undershoot: load_step_full at fast read 183.9 mV against 192.4 mV with the step held under 10 ns, and lp_load_full at fast read 193 mV or 207 mV for small changes of the circuit, against 206.7 mV at 10 ns and 207.9 mV at 2 ns for one netlist. The lpwake post script took VOUT's level before a drag as a plain mean of points that the simulator crowds at the drag's edge (1.26% against 0.23% at tt).
     - medium (bench)
     - Every step bench (loadfull, loadstep, linestep, lpload, lpline, lpwake, lp, lppowerup, short) runs at trtol = 1, and the level before a step or a drag is a time-weighted mean up to the last point before it, with tests.
     - those benches and their rows; tests of the level
     - met in the clean-clone run of 1ee5507: load_step_full 192.2 mV at worst (fast), lp_wake_window 0.31% at worst
