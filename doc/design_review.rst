Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it and ran no simulation.
A second reading of the plan added cases 7 to 9, and runs of the benches on the first cut's netlists found cases 10 to 14.
Each finding below holds its failing case, its severity, the fix taken into the design, and the bench or row that covers it.
The state column gives the outcome of the ``signoff run`` recorded in the README.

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
     - met, 0.884% at worst and the kick on fb 3.7 mV at tt
   * - 2
     - Quantisation. The search keeps the largest code with fb below vboot, so fb ends up to one LSB low. With a PTAT LSB of 13.3 mV at VOUT at 70 C the fast corner summed to 35.9 mV against 36 mV.
     - high
     - A half-LSB segment is shorted during the search and inserted when done rises, which centres the error.
     - vout_cal, vout_cal_mismatch at fast
     - met, 0.517% at worst
   * - 3
     - Divider mismatch. A 3 MOhm half at 0.35 um width gives 0.83% of ratio mismatch at 3 sigma, or 9.9 mV at VOUT.
     - high
     - The divider is drawn at 1.41 um width, about 0.22% at 3 sigma.
     - vout_cal_mismatch
     - met, 0.884% at worst
   * - 4
     - Trim range against the untrimmed spread. A 5.3 mV LSB at 0 C covered only 13.6% at slow, and the subtraction amplifies branch mismatch by 1/(1 - x).
     - medium
     - The LSB is 6.5 mV at Vref at 27 C, x is held at or below 0.25 and the mirrors are sized for sigma(Iref)/Iref of 2.5% or less.
     - vout_untrimmed (stretch), the trim bench's final code
     - codes 10 to 18 and untrimmed -2.89% to +6.03% over 30 samples
   * - 5
     - Model against transistors. One code is 10.6 to 14.9 mV at VOUT, above the 10 mV row, and a model without switch resistance, body effect and kickback splits codes.
     - medium
     - The model holds fb at every code, with done low and high, from a closed-loop simulation of ldo_analog with the switches driven from VOUT at each corner, and the comparator's offset and kick from ldo_cmp behind the divider's source impedance.
     - model bench, model_vout
     - met, 0.017 mV at worst, with the model and the transistors ending on the same code at every corner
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
     - met, 144.9 mV at slow
   * - 8
     - Calibration with no load decides bits before VOUT has settled. Trying code 8 from 16 asks VOUT to fall 104 mV at 0.2 uA into 120 pF, which takes 61 us while the gate winds up, so the search can end at 7 instead of 10.
     - high
     - ldo_core sinks a bleed of a few uA from VOUT while done is low.
     - iq bench, which calibrates with no load (row vout_cal_noload)
     - met, 0.274% at worst
   * - 9
     - Line sensitivity from the sweep's two ends reads 0 %/V for a Vref that bows by 0.67% between them.
     - medium
     - The figure is (maximum - minimum) / (mean x 0.45 V) over a fine sweep from 1.5 V to 1.95 V.
     - linesens bench, vref_line
     - met, 0.1373 %/V at worst, extracted core
   * - 10
     - Power-up benches below ground. The calibration bench loaded VOUT with an ideal 20 uA sink, which pulled VOUT to -0.74 V at tt and done to -0.37 V through the drain junctions before the pass device turned on, so the logic, the comparator and the gate clamp started from states that silicon never shows.
     - high
     - Every power-up bench (cal, trim) loads VOUT through 60 kOhm, 20 uA at 1.2 V and nothing at 0 V, and the calibration post script refuses a run in which VOUT or done goes below -0.1 V.
     - cal and trim benches, post_calibration.py and its tests
     - fixed; vout_cal 0.517% at worst, vout_cal_mismatch 0.884%
   * - 11
     - Line step. At 50 uA a 1 us step of VIN from 1.5 V to 1.95 V lifted VOUT by 450 mV at slow and 448 mV at fast, and the step back pulled it 298 mV low. The pass device acted as a diode during the edge, the 400 nA tail needed about 30 us to slew the gate back, and Vref jumped 72 mV within the edge.
     - high
     - The amplifier's tail is 200 nA plus a share of the pass current capped near 5 uA, with a lift of about 100 nA on a rise of VOUT, and a 1.8 pF capacitor on vref in ldo_core holds its jump to 16 mV.
     - linestep bench, row line_step (at most 200 mV)
     - met, 185.2 mV at worst
   * - 12
     - Full-range load steps. From a settled no-load, 0 to 100 uA in 100 ns undershot 213 mV at slow and 236 mV at fast, the release overshot 239 mV and 263 mV, and 100 uA returning 100 us later undershot 222 mV.
     - medium
     - The same load-adaptive tail, with the boost capacitor reaching the tail through a rectifying lvt device, so that it adds current on a fall of VOUT only.
     - loadfull bench, row load_step_full (at most 200 mV), with iq_typ and phase_margin
     - met, 194.1 mV at worst; iq_typ 1.126 uA, phase_margin 66.17 deg
   * - 13
     - Light-load stability. With no load the phase margin was 24 deg at tt, 29 deg at slow and 25 deg at fast, and the bleed switching off at done rang for several hundred microseconds.
     - low
     - Five recorded attempts on the tail and Rz traded the no-load margin against the 100 uA margin or the line step (doc/failures.md). The design keeps the 200 nA tail and 150 kOhm.
     - stab bench at iload = 0, stretch row phase_margin_noload (at least 45 deg)
     - missed, 29.98 deg at worst
   * - 14
     - Comparator power-up state. The set-reset latch had no defined state until first clocked, and an operating point without hints left both outputs near mid-supply, drawing 182 nA at tt and 1.74 uA at fast from VOUT.
     - low
     - Two of the latch devices are twice as wide, so the latch settles out low from an operating point. With mismatch 2 of 30 samples still settle at mid-supply, which signoff/pending lists.
     - cmpidle bench from an operating point without .ic or .nodeset, row cmp_idle_current (at most 10 nA)
     - met, 3.66 nA at worst; open under mismatch
