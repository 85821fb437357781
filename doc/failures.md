# Design failures

Each entry is a failure met while building the design, with its cause and the fix. Figures name the bench and corner that gave them.

## Reference and Vref generator

**Device sizes off the model bins.** A pfet_01v8 at L = 40 um stopped ngspice with "could not find a valid modelname". The kit's models are binned in W and L, so every device now sits on a bin (L of 0.15, 0.5, 1, 2 or 8 um, 20 um only at W = 0.42 um).

**Run folder name inside .control.** ngspice does not expand environment variables in .control, so a deck that wrote to $SIGNOFF_DIR stopped. Decks write by relative name into the working directory, which is the run folder.

**Cells included twice.** Decks that included ldo_core.spice themselves redefined the subcircuit that signoff already supplies. Benches include only the levels above the leaves.

**Line sweep read on an edge.** With 1 us steps the last sample of a plateau sometimes fell on the next edge (VIN read 1.5025 V). The linesens post script reads each plateau 3 us before its end.

**Iref mismatch.** Copies of two subthreshold units gave sigma(Iref)/Iref of about 4%. Source degeneration of the BM1 diode made it worse (I1 from 0.8% to 4.3%), because the PMOS ratio error is multiplied by I times Rs, and it was taken out. The diode and its copy are now 12 units of 7/8 um each, and the Iref diode and Vref copy 4 units each. About 2.4% at tt, 2.5% at slow and 2.2% at fast remain (30 samples, linesens bench), which is at the 2.5% target without margin.

**Subtraction ratio moving with the corner.** A narrow 0.42 um PMOS copy for a gave a ratio far from its W/L, and x ran from 0.15 to 0.29 over the corners. The copy is now two matched 5/8 units in series against four, so a = 0.147 and x = 0.116 at every corner.

**Cascoded Iref diode in triode.** One tt mismatch sample pushed the cascoded diode's lower device into triode, Vref went to VIN and the line sensitivity read 58 %/V. The diode is plain again, which costs a 7% systematic deficit in the Vref copy.

**Slow start-up release.** The stack that discharges the start-up node at W = 1 um and L = 0.5 um gave 72 us at slow. At W = 5 um the startup bench gives 53.5 us at slow.

**ngspice crash in a temperature loop.** `destroy` inside a .control loop over let vectors crashed ngspice with "free(): invalid pointer". The drift bench unrolls its eight temperatures and appends each result to a file.

**Weak bleed.** A bleed mirror of m = 15 gave 1.6 uA. At m = 38 it sinks 3.9 uA at tt, 3.2 uA at slow and 4.8 uA at fast.

**Vref drift (stretch row, open).** The drift bench gives 528 ppm/C at tt, 541 at slow and 503 at fast, against 150 ppm/C. Vref falls about 0.32 mV/C because the diode's Vgs falls about 0.8 mV/C while the ladder's PTAT part (about 0.15 V) rises only about 0.5 mV/C. A wider diode lowers Vgs but makes it fall faster in subthreshold, so this topology cannot null the drift at 0.6 V. Note that res_xhigh_po has no temperature coefficient in ngspice.

## Comparator and logic

**Kickback turned into offset.** With inn behind 10 kOhm and a few fF, the gate charge at the clock edge dipped inn by tens of mV while fb, on 10 pF, hardly moved, and the comparator read inp above inn with inp 8 mV below. A MIM capacitor on inn equal to the capacitance at fb (10.1 pF) makes the kick common mode. The cmpos bench gives a kick of 3.2 to 4.3 mV on fb (32 to 43 fC) and a nominal offset within 0.25 mV at every corner.

**Decisions leaning on the previous one.** The NAND set-reset inputs loaded the two latch nodes unequally, depending on the held state, and decisions alternated over about 0.5 mV. Inverters between the latch and the NANDs give both nodes equal loads.

**Solver tolerance read as offset.** At ngspice's default tolerances the cmpos decisions scattered over about 1.3 mV around the threshold. The cmpos bench runs with reltol = 1e-5, vntol = 1e-8 and abstol = 1e-14, which gives one clean transition.

**Input pair mismatch above the plan.** At 10 um2 per device the offset sigma was 2.1 mV. The kit's lvt threshold mismatch gives about 2.44 mV for the pair at that area. The pair is now 20 um2 each with larger latch devices, and the cmpos bench gives a sigma of 1.89 mV over 10 samples at tt. A 3 sigma input offset of 2.5 mV would need about 100 um2 per device and 150 fC of kick, so the design keeps 5.7 mV at 3 sigma, which is the 15 mV at VOUT of the error budget.

## Error amplifier and pass device

**Pass device too weak.** The long-channel pfet_01v8 has |Vth| of about 1.06 V, and pass devices of 10 to 40 um at L = 0.5 to 1 um gave only 1 to 4 uA with 1.0 V on the gate at slow. The pass device is now 100 fingers of 1 um at L = 0.25 um, which pass 149 uA with the gate at 0.5 V at slow and leak about 0.6 nA with the gate 0.1 V below VIN at fast.

**Undershoot over the limit.** The pfet's subthreshold slope is 125 to 135 mV per decade, so a 1 to 50 uA step needs about 0.22 V on the gate, not the 0.12 to 0.16 V of the loop budget. With Rz of 4 to 40 kOhm the undershoot was 187 to 226 mV at slow. Rz was raised to about 150 kOhm, which puts the zero in the left half plane, and a 9 pF capacitor from VOUT to the amplifier's tail makes the input device sink a burst of current on a fast drop. The loadstep bench gives 135 mV for the step at slow.

**Gate clamp too weak.** The first clamp scaled its mirrors by width (1 um against 8 and 10 um), and narrow-width effects made the real ratio about 2. The gate still wound up to 1.2 V at slow and the undershoot after a release was 248 mV. The mirrors are now repeated unit devices.

**Gate clamp on at no load at fast.** With its sink at ibias/6 the clamp drew 11.5 nA during no-load regulation at fast, because the replica sees less drain voltage than the pass device and reads low through drain-induced barrier lowering. The sink is now about ibias/9, which raised the undershoot after a release at slow from 150 to 160 mV.

**False operating point in the stability bench.** The 1 GH and 1 F loop break let the operating point land at VOUT = 2.14 V with fbin at -5.6 kV (fast, 100 uA), and the loop gain read -60 dB. The bench gives .nodeset hints, and the stab post script fails when VOUT is outside 1.0 to 1.4 V, when the loop gain is under 0 dB or when the feedback is positive at DC.

**Comparator latch halfway at the operating point.** With clk held low the comparator's set-reset latch is bistable, and an operating point can leave both outputs at 0.61 V, drawing about 1.45 uA from VOUT. At fast it flipped by itself 190 us into a transient and kicked VOUT by 50 mV, and it made the no-load phase margin read 50 degrees instead of 24. Benches that start from an operating point set the latch state with .nodeset or .ic. Benches that ramp the supply clock the comparator during the search, which settles the latch before DONE. The latch still has no defined power-up state of its own (open).

**Ringing with no load after DONE.** The bleed turning off at DONE steps VOUT up by about 70 mV with no load, and the loop rings with a period of about 125 us (phase margin near 25 degrees at 0 uA, stab bench with iload = 0). At slow VOUT still moved by 1.5 mV in the last 100 us of a record that ended 400 us after DONE, and the calibration post script refused the run. The calibration record now runs 700 us past DONE.

## Whole circuit

**Wrong comparator decision 12 mV from the threshold.** In the first whole `signoff run`, trim sample 9 at fast kept bit 2 with fb 11.7 mV above vboot and ended at code 20 with VOUT 2.54% high, against 0.8% or less for every other sample. The decision went the wrong way while the minimum-size precharge devices (0.42/0.15 um) were still turning off and the tail was already conducting, so their threshold mismatch acted as input offset. At 1/1 um the same samples give 0.82% at worst at fast and 0.58% at slow. The cmpos bench never showed the fault, because its clock edge and mismatch draws differ from the trim bench's, so the trim bench's decision margins are the check for it.

**Line sensitivity bench blind to the corner's supply.** The first linesens deck stepped VIN from 1.5 V to 1.95 V and never used the corner's supply, which signoff refuses. The staircase now starts from the corner's supply, where the reference starts, and then steps over the whole range.

**False operating point at power-up.** After the comparator change, trim sample 1 at tt started from an operating point with VIN at 0 V but VOUT at -1.3 V and fb at -5.6 kV, a false solution through the res_xhigh_po divider. The search then read every decision from that state and ended at code 31 with VOUT 30.6% high. The trim and calibration benches start from power-up, where every node is at 0 V, so their transients now start from zero (uic) instead of an operating point.

**Load regulation read from a false operating point.** In one whole run the loadreg bench at slow started from an operating point with VOUT at 1.497 V, stayed there with the pass device fully on, and printed 7.0 mV as if it regulated. The deck now holds VOUT and fb at their targets for the operating point, as loadstep does, and the load-step post scripts refuse a settled VOUT outside 1.1 V to 1.3 V. The three corners then give 2.4 to 2.8 mV.
