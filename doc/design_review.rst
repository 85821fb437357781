Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it and ran no simulation.
A second reading of the plan added cases 7 to 9.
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
     - met, 0.82% at worst and the kick on fb 3.7 to 4.3 mV
   * - 2
     - Quantisation. The search keeps the largest code with fb below vboot, so fb ends up to one LSB low. With a PTAT LSB of 13.3 mV at VOUT at 70 C the fast corner summed to 35.9 mV against 36 mV.
     - high
     - A half-LSB segment is shorted during the search and inserted when done rises, which centres the error.
     - vout_cal, vout_cal_mismatch at fast
     - met, 0.31% at worst
   * - 3
     - Divider mismatch. A 3 MOhm half at 0.35 um width gives 0.83% of ratio mismatch at 3 sigma, or 9.9 mV at VOUT.
     - high
     - The divider is drawn at 1.41 um width, about 0.22% at 3 sigma.
     - vout_cal_mismatch
     - met, 0.82% at worst
   * - 4
     - Trim range against the untrimmed spread. A 5.3 mV LSB at 0 C covered only 13.6% at slow, and the subtraction amplifies branch mismatch by 1/(1 - x).
     - medium
     - The LSB is 6.5 mV at Vref at 27 C, x is held at or below 0.25 and the mirrors are sized for sigma(Iref)/Iref of 2.5% or less.
     - vout_untrimmed (stretch), the trim bench's final code
     - codes 11 to 19 over 30 samples, untrimmed -4.4% to +4.9%
   * - 5
     - Model against transistors. One code is 10.6 to 14.9 mV at VOUT, above the 10 mV row, and a model without switch resistance, body effect and kickback splits codes.
     - medium
     - The model will hold fb(code) from closed-loop simulation at each corner and Vos from the cmpos bench.
     - model_vout
     - not built
   * - 6
     - A trim search that compares v(fb) with vboot in the control script never sees the comparator's offset or kickback.
     - medium
     - The trim bench clocks ldo_cmp through a real edge, reads its latched output and drives trim through buf_2 cells on VOUT. Only the decisions live in the control script.
     - vout_cal_mismatch
     - met, 0.82% at worst
   * - 7
     - With no load the pass gate winds up to VIN. At slow and 1.5 V a release from 50 uA to 0 leaves VOUT high until the gate reaches VIN, and 50 uA returning 100 us later pulls VOUT toward 0.5 V.
     - high
     - The pass gate is clamped near its no-load level in ldo_ea, so it cannot wind up.
     - loadstep bench, 50-0-50 uA case with a 100 us gap (row undershoot_after_release)
     - met, 160 mV at slow
   * - 8
     - Calibration with no load decides bits before VOUT has settled. Trying code 8 from 16 asks VOUT to fall 104 mV at 0.2 uA into 120 pF, which takes 61 us while the gate winds up, so the search can end at 7 instead of 10.
     - high
     - ldo_core sinks a bleed of a few uA from VOUT while done is low.
     - iq bench, which calibrates with no load (row vout_cal_noload)
     - met, 0.59% at worst
   * - 9
     - Line sensitivity from the sweep's two ends reads 0 %/V for a Vref that bows by 0.67% between them.
     - medium
     - The figure is (maximum - minimum) / (mean x 0.45 V) over a fine sweep from 1.5 V to 1.95 V.
     - linesens bench, vref_line
     - met, 0.153 %/V at worst
