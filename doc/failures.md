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

**Vref drift (stretch row, open).** The drift bench gives 528 ppm/C at tt, 541 at slow and 503 at fast, against 150 ppm/C. Vref falls about 0.32 mV/C because the diode's Vgs falls about 0.8 mV/C while the ladder's PTAT part (about 0.15 V) rises only about 0.5 mV/C. A wider diode lowers Vgs but makes it fall faster in subthreshold, so this topology cannot null the drift at 0.6 V. Note that res_xhigh_po has no temperature coefficient in ngspice. With the lvt diode of the next entry the drift bench gives 122.7 ppm/C at tt, 130.3 at slow and 104.4 at fast.

**Vref drift with the resistor's coefficient.** signoff's model set drops the temperature coefficient of res_xhigh_po. With every body's length scaled by the kit's tc1 and tc2 (drift_tc bench), the 14/1 standard diode gave 374.6 ppm/C at tt, 391.6 at slow and 346.0 at fast, against 150 ppm/C. Vref does move with absolute resistance, because Iref rises as the resistors fall and the diode's Vgs follows Iref. Vgs fell 0.78 mV/C and the ladder's part rose 0.55 mV/C at code 10000. A standard diode, wide or narrow, nulls the drift only with Vref near 0.67 V, so the conclusion of the entry above holds for it. A low-threshold diode in moderate inversion falls about 0.5 mV/C, and its zero-drift point lies near 0.6 V. The attempts, drift_tc at tt, slow and fast:

| Attempt | vref_drift_tc |
|---|---|
| Four nfet_01v8_lvt units of 1/1 um, two strings of two (W/L of 1), with r0 shortened from 23 to 19 stripes to keep Vref near 0.6 V at code 10000 | 40.4 ppm/C at tt, extracted core; about 30 and 58 ppm/C at slow and fast in plain ngspice sweeps of the schematic with signoff's corner headers |
| The same units at 1.2/1 um (W/L of 1.2) | 22.0, 25.5 and 37.5 ppm/C, extracted core |

The second is kept. The drift is nulled at code 10000 only. Each code adds about 5 mV of PTAT voltage to the ladder and about 1.7 mV of Vref rise over 0 to 70 C, so a part trimmed far from code 16 drifts more. After one calibration at 27 C the vout_temp bench (8 samples) gives a worst VOUT error of 1.30% at tt, 1.82% at slow and 2.00% at fast over 27, 0 and 70 C, where the 14/1 diode gave 2.34%, 2.10% and 2.22% without mismatch. The lvt diode also widens the spread of Vref over the corners (0.611 V at slow and 0.574 V at fast at 27 C, against 0.617 V and 0.600 V), and the untrimmed VOUT at fast is now -3.0% to -6.7% (trim bench, 3 samples), still inside the trim range. The LSB fell from 6.66 to 6.35 mV at 27 C because the new diode has less body effect on top of the ladder.

**Multiplier 1 not started with the other model set's coefficient (corrected).** With tc1 = -2.47e-3 /K, the figure that the drift_tc bench prints as vref_tc_combined_ppm, Vref stayed at 0.17 to 0.24 V at tt and 60 C, and this was first put down to the start-up stack releasing BM1 too early. The cause was the bench, not the circuit. The drift and drift_tc benches started from an operating point with VIN at 0 V, where res_xhigh_po settled on a false point (r1t of the multiplier at 1.97e7 V), and the transient then kept the reference off. The voltage-dependent body of the kit's resistor turns negative at very large voltages across it, so such a point can hold itself. The startup, drift and drift_tc benches now start from zero (`tran ... uic`), and their post scripts refuse any run in which a node goes more than 0.1 V above VIN or below ground. From zero, drift_tc gives vref_tc_combined_ppm = 95.65 ppm/C at tt, 79.49 ppm/C at slow and 124.9 ppm/C at fast, so the figure at tt is now a drift figure. A row read from a run on such a point can be wrong in either direction, so the calibration's post script applies the same check to VOUT, done and trim.

## Comparator and logic

**Kickback turned into offset.** With inn behind 10 kOhm and a few fF, the gate charge at the clock edge dipped inn by tens of mV while fb, on 10 pF, hardly moved, and the comparator read inp above inn with inp 8 mV below. A MIM capacitor on inn equal to the capacitance at fb (10.1 pF) makes the kick common mode. The cmpos bench gives a kick of 3.2 to 4.3 mV on fb (32 to 43 fC) and a nominal offset within 0.25 mV at every corner.

**Decisions leaning on the previous one.** The NAND set-reset inputs loaded the two latch nodes unequally, depending on the held state, and decisions alternated over about 0.5 mV. Inverters between the latch and the NANDs give both nodes equal loads.

**Solver tolerance read as offset.** At ngspice's default tolerances the cmpos decisions scattered over about 1.3 mV around the threshold. The cmpos bench runs with reltol = 1e-5, vntol = 1e-8 and abstol = 1e-14, which gives one clean transition.

**Input pair mismatch above the plan.** At 10 um2 per device the offset sigma was 2.1 mV. The kit's lvt threshold mismatch gives about 2.44 mV for the pair at that area. The pair is now 20 um2 each with larger latch devices, and the cmpos bench gives a sigma of 1.89 mV over 10 samples at tt. A 3 sigma input offset of 2.5 mV would need about 100 um2 per device and 150 fC of kick, so the design keeps 5.7 mV at 3 sigma, which is the 15 mV at VOUT of the error budget.

**Comparator latch without a power-up state.** The NAND set-reset latch is bistable with the clock low, and an operating point without hints left both outputs near mid-supply, drawing 182 nA at tt and 1.74 uA at fast from VOUT. xmp24 and xmn22 are now twice as wide, which leads the operating point to out low (0.05, 0.02 and 3.7 nA at tt, slow and fast from the cmpidle bench) without loading the StrongARM's outputs. Three times the width, weaker opposite devices, mixed thresholds and unequal buffer thresholds were no better. With mismatch, 2 of 30 samples (10 a corner) still settled at mid-supply, 45 nA at slow and 3.1 uA at fast, because every bistable has a mid-supply solution that an operating point can land on. The stab and psrr benches keep their hints on the latch for that reason. From a supply ramp the latch always ends on a rail, but on either side, since the StrongARM resolves near 0.7 V of supply.

**Dropout flag falling with VOUT.** The first flag comparator had a pfet_01v8 mirror load. At slow its diode node sat at 0.22 V with VOUT at 1.2 V (uvlo bench, operating point), little above the 0.10 V tail, because the device needs about 1 V of gate drive at 50 nA. On the calramp bench at slow the flag rose at VIN = 1.39 V, but fell again whenever a trial code took VOUT down to about 1.15 V, so the search started again and again and done never rose in 8 ms. With pfet_01v8_lvt mirror devices the diode node sits at 0.68 V with VOUT at 1.2 V and 0.50 V at 1.0 V, and once vboot is powered the flag changes only where VIN crosses its threshold (at 1.389 V on the same bench).

**Comparator clock cut by the override.** The first cut of the tester override gated cmp_clk with test_en directly, so a rise of test_en while the strobe was high ended the comparator's pulse at once. The search sees the override only through its two-stage synchroniser, so a rise during the last bit's pulse still let done rise two edges later, on a decision that the StrongARM may not have finished and that its set-reset latch may not have taken. cmp_clk now comes straight from its flip-flop. While the synchroniser passes a rise on, the old search can still give one whole pulse, and a held search drops that decision. On the first cut the logic bench reported 13 pulses cut short.

**Low-power state left behind by the clock gate.** The first cut closed the clock gate as soon as the synchronised lp_mode cleared. That left the period counter at a stale count, and a pulse of lp_en across a single clock edge left the synchroniser's first stage set with the clock stopped. lp_en opens the gate without a synchroniser, so the first edge of the next entry can be cut short, and a flip-flop that had to change on it could go metastable. The gate now stays open until both stages and the counter are back at zero, so on that edge only the first stages of the synchronisers can change. The logic bench checks this state whenever the clock has stopped after done, and gave 344 failures on the first cut.

## Model and calibration logic in Icarus

**String case in Icarus.** A case statement on the parameter name read from the model's file stopped vvp with "%cmp/u operand width mismatch". The model compares names in an if chain.

**False unknowns in the logic bench.** Icarus 13's $isunknown of a concatenation returned 1 for known bits, which gave 414 false failures. The bench compares an XOR reduction with 1'bx.

**Array parameters.** Icarus 13 rejects unpacked array parameters ("sorry: not supported"), so the bench's lists of offsets and restart points are initialised variables.

**Make variable read too early.** The logic target's source list, defined with :=, expanded the kit's cell models before they were defined further down the Makefile. It is defined with =.

**Reset held from time zero.** With rst_n low from time zero and no clock edge, Icarus never triggers the asynchronous reset, since it acts on an edge, and all 7 outputs stay unknown until the first clock edge. Silicon resets on the level. The reset test keeps this case as a listed miss on its own line, and its judged cases assert rst_n with an edge.

**Switches driven from VOUT.** The first block fit read the ladder with the inverters' supply at 1.2 V. In the circuit that supply is VOUT itself, about 1.0 V at code 0, where each closed switch has less overdrive. The model came out 0.87 mV low at fb at code 0 at tt. The ladder is now read at five levels of VOUT (0.9 V to 1.5 V).

**One threshold for every switch step.** The next fit gave each segment's step its own on-resistance against the drive, with one threshold. It left the model 1.38 mV low at VOUT at code 0 at fast (fit_error_mv 1.376 mV, above the 1 mV goal), where VOUT is 0.93 V. A closed switch also sees the voltage of the node below it, which moves with every code below. The model now walks the ladder up from ground, and each closed switch takes its overdrive from the drive less the node below, with a threshold that rises with that node (body effect). The same fast run then gave errors of -0.04 to +0.18 mV at every code.

**Open-loop sweeps under signoff's settings.** The amplifier's sweeps of fb in 2 uV steps took 6 minutes at tt under signoff's ngspice settings, with dynamic gmin stepping at about 2000 points, against 18 s in a plain run. The sweeps use 10 uV steps over a narrower window, and the crossing is read from a cubic through four points.

**Held VOUT above VIN.** At slow the amplifier's grid held VOUT up to 1.50 V with VIN at 1.5 V, and the pass device never carried the load. The grid's highest VOUT is held 0.15 V below VIN.

**Iref read with vref held.** Iref is read from the extracted core with vref held at 0 V. At tt it is 75.25 nA there, while the core loaded by its own diode and ladder at code 31 runs at about 75.20 nA. The schematic of ldo_ref alone moves by only 0.02% between 0 V and 0.7 V on its output, so the cause is not found. It leaves a model error that rises with the code, about +0.4 mV at fb at code 31 at tt, inside model_fit_error.

**Settling time.** The model's tau is the group delay of the closed loop from the open loop's gain (2.6 us at tt). A step of eight codes in the closed-loop run settles with 9.7 us to 63%, because the amplifier slews. Both are printed. Neither decides a code, because each bit waits four clock cycles.

**Model sweep with the block model.** `make model-sweep` ran the model bench at the three corners, but the spread of 1000 searches at tt had not finished after 11 minutes in Icarus, because the model solved the ladder, the diode and the loop at every 100 ns step where the table model had read one entry. The model now solves the settled level only when the code, done, VIN, the temperature or the resistor's coefficient changes, or the load moves by more than 100 nA, and follows smaller load moves along its linear slope. The model bench gave the same figures to the last printed digit at tt, slow and fast (`make plots` at b8c1562), and `make model-sweep` then finished in 17 minutes for the three corners.

**Output names read as letters.** The model bench's ngspice runner came to take a list of the files that a run must write, while the drift_tc and vout_temp benches still passed one name as a string, so the runner looked for files named by its single letters and both rows gave no value in a whole run ("ngspice wrote no v"). The two benches pass lists, and the runner refuses a string.

## Logic flow

**Slack per corner.** This OpenSTA has no report_worst_slack -corner, since it works with scenes. A hook after the flow's final report uses report_checks -scenes for each corner.

**Reset input flagged.** check_setup listed rst_n as an input without delay although it had a false path. An input delay of 0 stands beside the false path.

**Stale stages.** The flow reuses any stage it finds in its work folder, so a rerun could report an older result. The flow script empties the folder first.

**Hold buffers on cmp.** With a minimum input delay of 0 on cmp the flow adds two delay cells (about 7.8 ns at slow) against the 3.5 ns clock latency. cmp moves only after cmp_clk rises, so this is pessimistic, and it costs nothing at 32 kHz.

## Error amplifier and pass device

**Pass device too weak.** The long-channel pfet_01v8 has |Vth| of about 1.06 V, and pass devices of 10 to 40 um at L = 0.5 to 1 um gave only 1 to 4 uA with 1.0 V on the gate at slow. The pass device is now 100 fingers of 1 um at L = 0.25 um, which pass 149 uA with the gate at 0.5 V at slow and leak about 0.6 nA with the gate 0.1 V below VIN at fast.

**Undershoot over the limit.** The pfet's subthreshold slope is 125 to 135 mV per decade, so a 1 to 50 uA step needs about 0.22 V on the gate, not the 0.12 to 0.16 V of the loop budget. With Rz of 4 to 40 kOhm the undershoot was 187 to 226 mV at slow. Rz was raised to about 150 kOhm, which puts the zero in the left half plane, and a 9 pF capacitor from VOUT to the amplifier's tail makes the input device sink a burst of current on a fast drop. The loadstep bench gives 135 mV for the step at slow.

**Gate clamp too weak.** The first clamp scaled its mirrors by width (1 um against 8 and 10 um), and narrow-width effects made the real ratio about 2. The gate still wound up to 1.2 V at slow and the undershoot after a release was 248 mV. The mirrors are now repeated unit devices.

**Gate clamp on at no load at fast.** With its sink at ibias/6 the clamp drew 11.5 nA during no-load regulation at fast, because the replica sees less drain voltage than the pass device and reads low through drain-induced barrier lowering. The sink is now about ibias/9, which raised the undershoot after a release at slow from 150 to 160 mV.

**False operating point in the stability bench.** The 1 GH and 1 F loop break let the operating point land at VOUT = 2.14 V with fbin at -5.6 kV (fast, 100 uA), and the loop gain read -60 dB. The bench gives .nodeset hints, and the stab post script fails when VOUT is outside 1.0 to 1.4 V, when the loop gain is under 0 dB or when the feedback is positive at DC.

**Comparator latch halfway at the operating point.** With clk held low the comparator's set-reset latch is bistable, and an operating point can leave both outputs at 0.61 V, drawing about 1.45 uA from VOUT. At fast it flipped by itself 190 us into a transient and kicked VOUT by 50 mV, and it made the no-load phase margin read 50 degrees instead of 24. Benches that start from an operating point set the latch state with .nodeset or .ic. Benches that ramp the supply clock the comparator during the search, which settles the latch before DONE. The latch has since been made asymmetric (below).

**Ringing with no load after DONE.** The bleed turning off at DONE steps VOUT up by about 70 mV with no load, and the loop rings with a period of about 125 us (phase margin near 25 degrees at 0 uA, stab bench with iload = 0). At slow VOUT still moved by 1.5 mV in the last 100 us of a record that ended 400 us after DONE, and the calibration post script refused the run. The calibration record now runs 700 us past DONE.

**Line step.** At 50 uA a 1 us step of VIN from 1.5 V to 1.95 V lifted VOUT by 450 mV at slow and fast, and the step back pulled it 298 mV low. During the edge the pass gate stays tied to VOUT through Cc and Rz, so the pass device acts as a diode and VOUT follows VIN. Bringing the gate back needs about 9 pC through Cc, far more than a 400 nA tail gives in a few microseconds, and the tail boost capacitor also lifted the tail on the rise and starved the pair for 5 to 8 us. Vref moved too (below). The attempts, worst of slow and fast, all from the linestep bench:

| Attempt | Line step |
|---|---|
| Whole tail gate coupled to VOUT through 10 MOhm and 1.8 pF | 323 mV at fast, and slow never settled because the tail collapsed for 50 us after the step down |
| The same with 2 MOhm | 323 mV |
| Half the tail coupled | 302 mV |
| 20 pF from VIN to the Cc and Rz node | 449 mV |
| Both of the last two | 283 mV, but the 1 to 50 uA undershoot went to 409 mV |
| Boost capacitor reaching the tail through a rectifying device, 720 nA tail | 304 mV |
| The same with an 880 nA tail | 276 mV |
| Tail adding six times a hundredth of the pass current | 134 mV, but the operating point could latch with the gate low and VOUT at VIN |
| The same with the addition capped near 5 uA, a 200 nA fixed tail and a 100 nA lift on a rise of VOUT | 185 mV (fast), 184 mV (slow), 182 mV (tt) |

**Vref kicked by a line step.** In the same case Vref jumped by about 75 mV within the edge. VOUT rising lifted the amplifier's tail through the boost capacitor, and the input device's gate capacitance then pushed charge into vref, a node of about 2 MOhm and 0.5 pF. A 1.8 pF MIM capacitor on vref in ldo_core holds the jump to 16 mV and lengthens start-up at slow from 54 us to 66 us. A 3.6 pF capacitor gave 10 mV and 76 us.

**Full-range load steps.** From no load, 0 to 100 uA in 100 ns undershot 213 mV at slow and 236 mV at fast, and the release overshot 239 mV and 263 mV. The attempts, slow and fast, from the loadfull bench:

| Attempt | Load step |
|---|---|
| 720 nA tail | 223 and 233 mV |
| 720 nA tail with 3.6 pF of boost | 205 and 228 mV |
| 1 uA tail with 5.4 pF of boost | 196 and 201 mV, with a false operating point in the stab bench at tt and 11 deg at no load |
| Rectified boost through a plain nfet, then an lvt nfet | 226 and 236 mV, then 192 and 204 mV |
| 880 nA tail with the rectified boost | 186 and 195 mV, with 15 deg at no load |
| Load-adaptive tail, as for the line step | 181 and 194 mV (184 mV at tt) |

**Line step at light load.** At 1 uA the 1 us step of VIN from 1.95 V back to 1.5 V pulled VOUT 216.8 mV low at slow and 198.3 mV at tt (linestep bench, iload = 1e-6). The gate stays tied to VOUT through Cc, so the fall of VIN turns the pass device off, and at 1 uA the adaptive tail adds almost nothing. The gate clamp should take over, but its 8 nA sink needed about 10 us to pull the 2/1 um mirror gates down from VIN. With 0.5/0.5 um mirror units and the clamp at 40 units the clamp acts within about 3 us, and the worst of the three loads is 188.2 mV at slow (1 uA), 175.0 mV at tt and 185.0 mV at fast (50 uA). A 2 pF and a 6 pF capacitor from VIN to the gate were tried first and gave 220 and 224 mV at slow, because the gate then needs more charge from the amplifier. A tail addition driven from the clamp's pull node gave 188 to 193 mV, no better, and was left out.

**Loop gain at 100 uA.** The adaptive tail raises gm1 at heavy load, so the loop gain stays above 0 dB over the Rz plateau and the unity-gain frequency moves to about 4 MHz, where the gate's parasitic poles set the margin. The stab bench gives 66 deg at slow with 16.6 dB of gain margin, on the schematics of ldo_ea and ldo_pass with their estimated wire loads.

**Phase margin at no load (stretch row, open).** With no load the output pole falls near 5 kHz, below the unity-gain frequency, and the stab bench gave 24 to 29 deg. The attempts, tt, slow and fast:

| Attempt | No-load phase margin |
|---|---|
| Idle tail of 400 nA plus the 100 nA lift | 22.8, 33.4 and 23.8 deg |
| Idle tail of 200 nA plus the lift | 30.4, 30.0 and 31.8 deg |
| Rz of 300 kOhm | 40 to 41 deg, but 25 to 32 deg at 100 uA |
| Rz of 210 kOhm | about 34 deg, and 42 deg at 100 uA at slow |
| Rz of 300 kOhm with the adaptive tail capped near 1.2 uA | 40 deg, 48.7 deg at 100 uA at slow, but a line step of 229 mV |

The design keeps the 200 nA tail and 150 kOhm. A load-dependent Rz or a small no-load bleed may reach 45 deg, and iq_typ leaves about 0.87 uA for one.

**Supply rejection at slow (stretch row).** The short-channel replica of the adaptive tail follows VIN through the pass device's near-dropout behaviour at slow, and psrr_dc there fell from 60.6 dB to 50.6 dB. A replica at L = 0.5 um gave 55.2 dB but lost 20 to 50 mV on the line and load steps, so the short replica is kept.

The psrr bench with the transfer of each node printed at 10 Hz splits the figure. At slow, Vref moves 0.82 mV/V and fb 1.46 mV/V, so VOUT moves 2.9 mV/V (50.7 dB); at fast Vref moves 0.73 mV/V, fb 0.96 mV/V and VOUT 1.9 mV/V (54.3 dB). Vref alone would give 56.2 dB at slow, so the reference's own line sensitivity at the corners, not only the amplifier, bounds the row. The attempts:

| Attempt | psrr_dc, slow and fast | Cost |
|---|---|---|
| Replica of the adaptive tail cascoded, its drain held near VOUT by a PMOS cascode biased from a diode on VOUT, so that its drain voltage follows the pass device's | 52.8 and 54.8 dB | load_step_full 207.2 mV at fast, and a false operating point of the stab bench at tt and 100 uA; not kept |
| Replica's drain lifted by a second diode-connected nfet in series with the tail mirror's diode, so that its drain voltage sits near the pass device's at slow | 53.2 and 54.8 dB | load_step_full 214 mV at fast; not kept |
| Mirror load of the amplifier at 8/4 um instead of 4/2 | 46.7 and 53.7 dB | not kept |
| Mirror load at 2/1 um | 58.9 and 55.5 dB, 61.6 dB at tt | none on the steps (line_step 188.0 mV, load_step_full 195.0 mV, undershoot 142.2 mV) or the phase margin (69.7 deg or more from 1 uA); kept |

The amplifier's systematic offset follows VIN through the drain voltages of its two sides, and with the 2/1 load it moves against the reference's line slope, so fb moves less than Vref (0.57 against 0.82 mV/V at slow). This is a cancellation of two slopes, and the margin at fast is 0.5 dB.

## Whole circuit

**Wrong comparator decision 12 mV from the threshold.** In the first whole `signoff run`, trim sample 9 at fast kept bit 2 with fb 11.7 mV above vboot and ended at code 20 with VOUT 2.54% high, against 0.8% or less for every other sample. The decision went the wrong way while the minimum-size precharge devices (0.42/0.15 um) were still turning off and the tail was already conducting, so their threshold mismatch acted as input offset. At 1/1 um the same samples give 0.82% at worst at fast and 0.58% at slow. The cmpos bench never showed the fault, because its clock edge and mismatch draws differ from the trim bench's, so the trim bench's decision margins are the check for it.

**Line sensitivity bench blind to the corner's supply.** The first linesens deck stepped VIN from 1.5 V to 1.95 V and never used the corner's supply, which signoff refuses. The staircase now starts from the corner's supply, where the reference starts, and then steps over the whole range.

**False operating point at power-up.** After the comparator change, trim sample 1 at tt started from an operating point with VIN at 0 V but VOUT at -1.3 V and fb at -5.6 kV, a false solution through the res_xhigh_po divider. The search then read every decision from that state and ended at code 31 with VOUT 30.6% high. The trim and calibration benches start from power-up, where every node is at 0 V, so their transients now start from zero (uic) instead of an operating point.

**Load regulation read from a false operating point.** In one whole run the loadreg bench at slow started from an operating point with VOUT at 1.497 V, stayed there with the pass device fully on, and printed 7.0 mV as if it regulated. The deck now holds VOUT and fb at their targets for the operating point, as loadstep does, and the load-step post scripts refuse a settled VOUT outside 1.1 V to 1.3 V. The three corners then give 2.4 to 2.8 mV.

**Power-up benches below ground.** The calibration bench loaded VOUT with an ideal 20 uA sink from time zero, which pulled VOUT to -0.74 V at tt and done to -0.37 V through the drain junctions before the pass device turned on. The cal and trim benches now load VOUT through 60 kOhm, which draws nothing at 0 V, and the calibration post script refuses a run in which VOUT or done goes below -0.1 V.

**Planted divider fault read as no value.** The calibration post script refused a run whose VOUT ended outside the 3% band, so under the planted divider fault (VOUT 4.9% low at tt) the cal bench gave no figure at all, and signoff judged the fault not caught rather than vout_cal missed. The script now gives the VOUT error in every case and leaves out only the time to done, which needs VOUT in the band.

## Drawn core

**Resistor chains failing under mismatch.** The ladder and the multipliers' resistors were first drawn as chains of equal units in series (199 units of 4.87 um, then 104 of 9.84 um). With mismatch, 2 of 20 operating points stopped in a unit's body with "Error: 2.6e+266, 2 out of range for ^" and every run needed dynamic gmin stepping, which voids a signoff run. One device for each resistor converged directly in 20 of 20 runs. Each resistor is now one serpentine of equal 4.32 um stripes, all in one orientation with one-stripe dummies at the ends of each row, and the schematics carry the lengths that Magic extracts (l = 4.45 n + 1.07 um for n stripes).

**Ladder weights from whole stripes.** The serpentine's fixed end length makes 2, 4, 8 and 16 stripes too short against the LSB of 2 stripes. The segments use 2, 4, 9, 18 and 36 stripes, which keeps each step within 0.12 LSB of binary, and the single-stripe half-LSB segment is 0.44 LSB.

**False operating point from the resistor's terminal order.** Magic lists a resistor's right-hand end first. Where that end was opposite the schematic's first terminal, R2 reached 2.6 MV at time zero in 2 of 30 extracted runs at slow, one giving vref_line = 209.8 %/V and one stopping on a time step too small. The kit's resistor model is not symmetric between its ends, so the script orients every resistor with the schematic's first terminal at the right-hand end, and 30 of 30 runs then converge at each corner.

**Stale cell in the layout script.** Magic's load picked up the previous run's ldo_core.mag and the script drew over it, which gave doubled rings and hundreds of DRC errors. The script deletes the old .mag and .gds first.

**Generator boxes without implants.** The bounding box of a generated cell leaves out the implant, poly-contact and resistor marker layers, so offsets taken from a GDS dump were about 0.37 um off. The serpentine's end contacts also carry no metal1, so the script adds a contact and a metal1 pad at each end.

**Shorted dummies kept by netgen.** netgen drops dummies whose pins are all on one net only in a flat netlist. ext2spice lvs resets the hierarchy options, so the extraction script sets them after it.

**DRC on the first draws.** Two MIM capacitors 0.6 um apart broke capm.11, so both plates leave on metal4. Tracks now run 0.15 um past each trunk via (via2.4a), and single-track trunks are widened to meet the metal3 minimum area.

**Open ladder taps.** Trunks were drawn only for nets on two or more channels, and the ladder taps and their switches share one channel, so LVS showed l0 to l5 on the switches only. Every net on more than one track now gets a trunk.

**Planted fault not caught.** The switch nets were derived from the list of ladder segments, so swapping two taps relabelled the whole circuit and LVS still matched. The switch nets are now listed on their own.

**Startup bench on the extracted core.** The extracted netlist is flat, so the schematic's xref.r1t is xref_r1t there, and the startup bench's columns went missing once signoff/ldo.toml took the layout. The deck now names each column once and reads the flat nets.

## Crossings

**Regulation window at the reset code.** At fs, 0 C and 1.5 V the loop regulates at 1.30 V at the reset code 10000 (untrimmed +8.4%), and the load-step post script refused the run as out of regulation (window 1.1 V to 1.3 V). The load benches run at the reset code, so the window now spans the trim range, 1.0 V to 1.4 V, which still refuses VOUT held at VIN.

**False loop gain in the stability bench.** At ff, 0 C, 1.95 V with high passives and 100 uA, the operating point hit a singular matrix at the divider's inner nodes and fell back to gmin stepping, and the AC solve that followed read -943 deg. At fs, 70 C and 1.95 V with 100 uA the operating point put VOUT at 2.11 V with fb at -5.6 kV despite the .nodeset hints. Both came from intermediate amplifier netlists and did not recur on the final one. The stab post script now refuses a loop phase that steps by more than 90 deg between two points of the sweep, which no pole or zero does at 20 points a decade.

**Pass gate hint in the stability bench.** On the final netlists the stab bench at sf, 70 C, 1.95 V and 1 uA still found an operating point with the pass gate low and VOUT at 1.947 V, despite the hints on VOUT and fb. The same deck run by hand outside signoff converged to VOUT = 1.14 V, so the landing depends on the simulator's settings. A .nodeset of the gate 0.6 V below VIN gives the regulating point at every crossing and signed corner.

## Low-power mode

**VOUT drifting up between windows.** With the amplifier and its bias off, VOUT rose about 30 mV/ms in every gap at tt, at no load and at 20 uA. The pass gate floats on Cc in the gap, so any current out of the gate node moves VOUT by I/Cc. The clamp's pull node sat at 0.21 V on the leakage of xshortm, and its 1 to 40 mirror drew 0.67 nA from the gate. The pull node is now grounded in sleep, and an operating point of ldo_core and ldo_ea in sleep with the gate held gives 50 pA out of the gate at tt, 36 pA at slow and 117 pA at fast.

**Bias switch driven from VOUT.** The switch that blocks ibias in sleep first had its gate on an inverter on VOUT. A dip of VOUT then reached the bias through the switch, which also nearly turned off at slow, and line_step at slow and 1 uA went from 185.7 to 236.1 mV, and the loadstep bench's undershoot after a release at tt from 138.0 to 163.1 mV. An nfet_01v8_lvt switch of 4/0.5 um gave 185.8 and 139.3 mV, and one of 0.42/0.5 um 200.2 and 138.9 mV. The switch's gate now comes from a level shifter to VIN, which gives 185.7 and 137.9 mV.

**Window of 2 cycles in 32.** With LP_PERIOD_CYCLES at 32, VOUT at no load rippled between 1.221 V and 1.252 V at slow, because at no load the loop crosses near 9 kHz and a 61 us window leaves part of each error, which then stands for a 916 us gap (ldo_analog at code 10000, ea_sleep from a source). A window of 4 cycles in 32 gave 10 mV and one of 2 in 16 gave 9 mV, at 739 and 732 nA against 713 nA at tt. The period is 16 cycles, which also halves the time that VOUT stays low after a step in a gap.

**Supply current in the low-power mode against its goal (stretch row iq_lp_goal, open).** The goal of 0.5 uA is below what ldo_core alone draws. At tt with no load after done, ldo_core draws 575.6 nA, of which 82.2 nA is the bias copy into ldo_ea, ldo_ea 351.5 nA and the divider 201.2 nA (1128.4 nA in all, from a calibration run of ldo_top with each block's supply metered). Blocking the bias copy leaves 493.4 nA in ldo_core, and the divider's 201 nA is the only load of the held pass device at no load. The attempts at tt:

| Attempt | iq_lp |
|---|---|
| Amplifier and bias off between windows of 2 cycles in 32 | 0.715 uA (a calibration run of ldo_top with each block's supply metered, before the clamp's gate was grounded) |
| Windows of 2 cycles in 16, kept for the ripple | 0.734 uA (lp bench) |
| Divider also disconnected between windows of 2 cycles in 32 | 0.542 uA, but VOUT rose to 1.404 V in every gap at no load, because the held pass device lost its only load (ldo_analog at code 10000) |

The goal needs the reference in ldo_core cut or duty-cycled with Vref held, which is a change to the drawn core.

**Full-range load step after the mode's switches.** With the low-power mode's switches in ldo_ea, load_step_full at fast went from 194.0 mV to 196.8 mV, the undershoot of the step from no load to 100 uA (clean-clone run of 9e8b76f). A wider bias switch (4/0.5 um) gave 196.9 mV, 0.2 pF on the bias node 197.2 mV, the switch replaced by a short 196.8 mV, and the level shifter and its inverter removed 196.9 mV, while the previous ldo_ea in the same deck gave 194.0 mV. No single device of the mode accounts for it, and the row is met with about 3 mV of margin, so the circuit was kept.

## Tester override

**Forced codes held too briefly.** The model bench first held each forced code for 20 of the fitted loop time constants (52 us at tt). The step from code 16 to 31, 195 mV up, slews and rings, and at the end of its hold VOUT still moved by 1.45 mV between the last two 10 us windows, so the bench refused the level. Each code is now held for 25 time constants (65 us at tt, 76 us at slow), and a level must move by less than 0.5 mV between the two windows.

**Normal level taken in a slow tail.** In the first order of the run the low-power mode followed the hand-back. VOUT returns from code 31 with a slow tail, 0.57 mV below the calibrated level 52 us after the hand-back at tt, and that tail was read as the normal mode's VOUT and then recovered inside the mode's period. The mode now runs first, straight after the calibration's settled end, and the override follows it.

**Times printed with six digits.** ngspice's echo printed the start of the override as 0.00292782, so at slow the last hold was computed to end 2.5 ns after the last point of the record and the bench stopped. The control section prints its times with numdgt set to 12.

## Bootstrap reference detector

**Search run against an absent vboot.** With vboot at 0 V in the cal bench at tt, 3/7 of VIN beat 0 V, so the dropout flag rose, the search ran down to code 00000 and VOUT ended at 0.980 V (-18.3%) with done high. An open vboot read the same through the flag's input. ldo_uvlo now holds vboot against the divider's lowest tap (VIN/7) in a second small comparator, and vin_ok is the AND of the two decisions, so the logic holds and restarts the search as it does in dropout. A weak pull-down makes an open pin read as absent. The planted fault with the pair's gates swapped gives 18.84% and one rise of done in the vboot bench at tt.

**Pull-down at L = 20 um.** The first pull-down, a 0.42/20 um copy of the bias, stopped the uvlo bench at slow with "Pclm = -0.00432 is not positive", because L = 20 um falls into a bin of the ss set whose Pclm goes negative. It is 0.42/16 um, which sinks 10.9 nA at slow.

**Solver stall at done's edge.** With the enable below the pull-down's copy, the node between them floats once both are off, and the uvlo bench at slow stopped at done's rising edge with "Timestep too small ... trouble with node vb". The enable now sits between vboot and the copy, whose gate rises with the bias node after done and holds the node between them at ground.

**Detector output parked low.** Parking det at ground after done, so that a later reset would start from "absent", opened a path from VOUT through the detector's mirror diode, the input device on vboot, the tail node and the input on the tap (at VIN after done) into the parking device: 4.48 uA after done at slow in the uvlo bench, against 0.026 nA. det is parked high, as the flag's own output is. Once done falls with vboot at 0 V it falls within 14 us at slow (uvlo bench), well inside the 8 cycles that the search waits before its first decision.

**Slow decision near 0.2 V.** With both gates near 0.2 V the detector's pair starves its tail. A 4/2 um pair let vin_ok fall only when vboot was down to 99 mV on a 1.2 mV/us ramp at slow (VIN/7 is 0.214 V there). A short, wide pair of the same area (8/1 um) has four times the subthreshold current and fell at 149 mV.

## Low-power mode under supply and load steps

The mode first let the pass gate float on Cc with the amplifier and its bias off, so in a gap the pass device was a source follower from VIN. At tt a step of VIN from 1.5 V to 1.95 V lifted VOUT by about 400 mV until the next window, a step from no load to 100 uA pulled it 374 mV low, and after the step back of VIN the ratioed sleep shifter could not flip with VOUT at 0.75 to 0.81 V. The amplifier now holds its bias on xbiascap between windows with its sinks cut from the tail, and detectors on fb, on the pass current and on the clamp's sense node wake it within nanoseconds. The shifter is awake by default.

**Wake on fb alone.** The first cut woke the amplifier only when fb left a window of about 25 mV around vref. At 1 uA and tt the step of VIN back to 1.5 V still pulled VOUT 244 mV low (a 1.2 ms ldo_analog deck at code 10000), because Vref dips by 40 mV with the same step, so fb left its window only 13 us later. A detector on the clamp's sense node, which falls within a microsecond once the pass device stops conducting, gave 176 mV, and with the clamp's sink kept on in sleep the lpline bench gives 188.4, 190.7 and 186.6 mV at 1 uA at tt, slow and fast.

**Held bias disturbed by the sink switch.** With the switch in the sources of the tail's sinks, the floating source node rose by 0.3 V in sleep and lifted the held bias by 33 mV through the sinks' gate-source capacitance, so the detectors drew twice their current. The switch now sits in the sinks' drain (xtailon), and the held bias moves by under 15 mV at fast.

**Shifter with VOUT at 0.5 V (row lp_wake_drag_shifter, open at tt and slow).** A drag of VOUT to 0.5 V for 20 us in a gap leaves the shifter asleep through the drag at tt and slow, at 1.5 V and 1.95 V, because the wake gate on VOUT barely switches at 0.5 V. It reads awake within 2 us at fast, and at every corner VOUT is back within 1.2% by the end of the next window and within 0.7% after lp_en falls (lpwake bench), since the gates recover as soon as the drag ends. The attempts, from the lpwake and lpline benches:

| Attempt | Shifter during the drag | Cost |
|---|---|---|
| xshiftnb lvt 2/0.15 um against xshiftpb 0.42/8 um, driven from the wake gate | asleep at tt and slow, awake at fast | none |
| The load and starved detectors, whose outputs swing to VIN, also pulling enableb down directly | above 99.8% of VIN at every corner | the step of VIN up at 1 uA in a gap woke the amplifier 1 us later at fast, 272.6 mV against 187.5 mV |
| The same with xshiftn's stack opened by qheavy and qstarve | not rerun | 335.6 mV for the same step; not kept |

**Full load step from sleep.** A step from no load to 100 uA in 100 ns meets an amplifier whose tail is idle, so the rectified boost and the pass current's detector set the undershoot. The attempts:

| Attempt | Undershoot |
|---|---|
| Bias held, sinks switched in their sources, detector of the pass current at 3 uA | 234 mV at tt, because the boost node rose to the tail's idle level in sleep and VOUT had to fall 200 mV before the boost acted |
| About 8 nA kept through the boost switch (xboostkeep), sinks switched in their drain | 167 mV at tt, but with the detector at 3 uA the amplifier never slept at 20 uA and lp_entry read 0.11 mV; with the detector moved to 25 uA, 192 mV |
| Detector's sink on tailg, so a fall of VOUT lowers its 40 uA threshold | 190.0, 190.7 and 207.0 mV at tt, slow and fast (lpload bench) |
| About 8 nA rather than 4 nA through the boost switch in sleep (xboostkeep at 0.42/4 um) | 194.8 mV at fast, with iq_lp 0.789 uA at tt |

With 4 nA the step 5 us before a window gave 207.0 mV at fast and the step in mid-gap 198.2 mV, because the boost node creeps up over a gap on its 14 pF, so a late step meets a less primed boost. Each further nA through the boost switch adds to iq_lp, which is within 12 nA of its limit.

**Supply step at 10 uA (row lp_line_step, open at 10 uA).** The step of VIN back to 1.5 V at 10 uA pulls VOUT 237.2, 231.8 and 251.8 mV low at tt, slow and fast (lpline bench), and the same step inside a window, with the amplifier awake, gives 237.1, 231.6 and 251.8 mV. The linestep bench at 10 uA gives 243.3 mV at tt on the amplifier before these changes and 235.6 mV after, so the miss is the awake amplifier's, at a load that line_step does not cover. The attempts, at tt:

| Attempt | Step back at 10 uA |
|---|---|
| Wake on fb and on the clamp's sense node, detector of the pass current at 3 uA | 259 mV in a gap, 240 mV in a window |
| Detector of the pass current at 40 uA, so the amplifier sleeps at 10 uA | 237.2 mV in a gap, 237.1 mV in a window |
| 0.2 pF from VOUT to the clamp's sense node, so that a fall of VOUT speeds the clamp | 237.4 mV on the linestep bench, no gain, not kept |

## Power-up hold, soft start and current limit

**Hold from a pfet pull-up.** The first hold pulled the pass gate to VIN through a pfet driven from a node held up by a 2 x 20 um pfet on VOUT and pulled down by a copy of the bias. A pfet_01v8 conducts only above about 0.9 V of Vsg, so the node stayed low while VIN ramped and the hold never engaged (power-up of ldo_top as in the cal bench, tt, 1.70 V peak). The node is now coupled up with VIN by a 0.2 pF capacitor.

**Hold that never released.** With VOUT held low the amplifier's bias never arrived, because the sleep switch on ibias takes its gate from VOUT through the level shifter, which stayed low. VOUT stayed at 0 V and the gate at VIN for the whole run (tt). ibias now bypasses the switch while VOUT is below about 0.5 V.

**Snap at the release.** Released by the bias alone, the gate fell within 2 us as soon as the pass device conducted, since the clamp, the adaptive tail and the tail lift all add pull-down while fb is below the reference. With the ladder at code 31 (VOUT near 0 V) and the core's Vref overshooting to 0.93 V at start-up, VOUT peaked at 1.74 V (tt), and 1.52 V with the release delayed by 70 us. A follower holding the gate within 0.45 V of VIN could not stand against the tail lift (1.73 V). The amplifier's reference is now clipped by a soft start released with the bias, which gives a peak of 1.207 V at power-up at tt, 1.251 V at slow and 1.171 V at fast (ldo_top power-up to 350 us). The cal bench then peaks during the search, at its trial of code 11000.

**Limit through an inverter.** A replica of one pass unit against a bias copy, with an inverter driving a pfet onto the gate, relaxed at about 1.7 MHz during a short, with 600 uA bursts, and the bench took 8.7 minutes. With a fold of the limit on VOUT it gave 0.07 mA but 296 mV of overshoot on release (short bench, tt). Without the fold, one run at tt ended on a false point of the divider's res_xhigh_po at -323 kV, which the post script refuses. The limit now mirrors the replica's excess linearly onto the gate, which settles without ringing.

**Limit against the full load step.** A 20 um bias copy with the gate clamp disabled by the limit gave 0.20 mA and 186 mV of overshoot at tt, but load_step_full at fast went from 196.8 to 205 mV, because the limit's soft knee weakened the clamp during the step. A 40 um copy gave 196.9 mV but 211 mV of overshoot at tt, and a stronger fold 285 mV. The clamp is no longer touched, and the 20 um copy gives 197.0 mV.

**Overshoot after the short.** With the limit alone VOUT overshot by 192 mV at tt and 263 mV at slow on release, because the amplifier is saturated and the gate sits at the limit. The limit now also pulls the soft start down, so VOUT starts softly again (17 to 43 mV). At slow this first left VOUT at VIN after the release, because the short pumped the clipped reference node to 1.5 V and the follower cannot pull it down. That node is now cleared while the bias is absent and during a limit.

**Operating point with the limit holding the bias off.** The psrr bench at fast settled at VOUT = 0.589 V. In that operating point the sleep switch's level shifter had enable low, so the bias was off, the limit's reference was zero and the limit held the pass device at the load current, which kept VOUT too low for the level shifter to flip. The stab bench at slow with no load gave a loop gain with no physical phase above 10 kHz on the same kind of point. A limit now also passes ibias around the sleep switch, and the psrr bench at fast then settles at 1.152 V, and the stab bench at slow with no load gives 38.9 deg.

**Limit below the rated load with VOUT shorted.** With the replica at the pass device's length and a 20 um reference copy, the limit fell to about 70 uA at slow with VOUT near 0 V, below the 100 uA that the regulator must start into. The stab bench's operating point with an ideal 100 uA sink then held VOUT at -0.557 V at slow and 0.566 V at fast. A 60 um copy gave the regulating point but load_step_full of 200.5 mV at fast (40 um 200.6 mV, a 15/0.25 um copy 202.1 mV), because the copy loads the bias node. The replica is now at twice the pass device's length with the 20 um copy, which gives 0.32 mA during the short at slow and 199.1 mV for load_step_full at fast (ldo_analog in the loadfull deck).

**VOUT still rising when rst_n rose.** With the soft start at 20 MOhm on 3.6 pF (72 us), VOUT was at 1.0 V when rst_n rose 50 us after the 100 us ramp at tt, and vboot_absent read 16.1% at tt (vboot bench, boot = 0 and 1). Halving the capacitor (36 us) gave 1.3% at tt, but at slow, where the reference's bias arrives only at the end of the ramp, VOUT stayed near 0 V until 176 us and then peaked at 1.30 V (cal bench set-up with internal nodes written, 300 us). Two causes were found. The amplifier slewed the gate from the hold level to the pass device's threshold for 30 us on its 200 nA tail, so the soft start had run ahead by the time VOUT moved. The input pair's gate capacitance then lifted the clipped reference with the tail as VOUT jumped. A 0.8 pF capacitor on the clipped reference gave peaks of 1.253, 1.202 and 1.179 V at slow, tt and fast, but VOUT came up only at 182 us at slow, and with a 12 us soft start the peak returned to 1.29 V at slow. The clipped reference now has 1.8 pF, the hold node discharges three times faster and the soft start is 12 us. VOUT then comes up at 146 us at slow and peaks at 1.273 V, 1.222 V at tt and 1.235 V at fast (cal bench set-up to 300 us). An extra 800 nA of tail while VOUT was below 0.5 V brought VOUT within 3% at 139 us at slow with a peak of 1.248 V, but it was removed again (see the start-up tail below). The post script of the vboot bench had opened its window only once VOUT passed 0.6 V, so at slow it would have started on the rise itself; it now opens the window when rst_n rises, whatever VOUT does.

**Shifter flipped asleep by a fast VOUT.** With the faster start, VOUT rose from 0.39 to 0.81 V in 0.2 us at slow and 1.5 V. The wake gate's output, held by 0.2 pF to ground, lagged, so dozing rose with VOUT and flipped the sleep level shifter for 0.4 us (lp_powerup_shifter 0.811 V, lppowerup bench at slow). Returning that capacitor to VOUT, so that the output rose with VOUT, gave 0.044 V, but in the low-power mode the output then sat at mid-level as it decayed, and the whole run on that circuit (`signoff run`, all corners) gave lp_step 511.7 mV at tt, a jump of VOUT to 1.71 V within 14 ns as the shifter fell asleep, and lp_line_step 334.7 mV at fast and 1 uA, where the wake on the step of VIN up came 1.2 us late. The capacitor is back on ground, and dozing now carries 0.2 pF of its own, so that its one pull-up lags the five on awake (lp_powerup_shifter 0.043 V at slow, lp_step 75.0 mV at tt).

**Start-up tail on the held bias.** An 800 nA start-up tail, switched in while VOUT was below about 0.5 V, was first drawn as 10/4 um x 4 like the tail's own sink. Its 160 um2 of gate sat on the held bias, and lp_line_step at fast and 1 uA went from 188.0 to 336.3 mV (this device alone added to the earlier amplifier, lpline bench), because the wake on the step of VIN up in a gap came 1.2 us late. A single 10/1 um device gave 181.6 mV at fast, but the whole run at every corner then gave 308.2 mV at tt. There the load detector woke the amplifier, but the wake gate's output collapsed as soon as the detector cleared, and the amplifier slept again 0.15 us later while VOUT went on rising. Removing the start-up tail, the dozing capacitor or the hold node's wider device each gave 171 mV at tt, and a longer dozing pull-up in place of the capacitor 253.8 mV, so the minimum wake that the wake gate should give is not robust. The start-up tail is left out, which gives 174.6, 186.0 and 181.7 mV at tt, slow and fast at 1 uA (lpline bench), at the cost of a later and higher power-up at slow.

**Model bench stopped by a recovered homotopy.** After the soft start and the hold node changed, the model bench's open-loop amplifier decks failed at every corner (`signoff run`, rows model_vout, model_fit_error, model_temp_error and override_vout not measured). ngspice's dynamic gmin stepping met an overflow in the body of Rz's res_xhigh_po on its way to some points of the DC sweeps, reported it as an error, and then solved the same points by true gmin stepping. Whether it happened at all depended on single device sizes off the DC path (the soft start's resistor, the hold node's sink), and the sweeps that met it gave the same currents as a clean run to within 0.1 nA (fine amplifier sweep at tt, 7 tables). A shunt of 1 TOhm on every node avoided the message but moved the currents by up to 12 mA at 70 C, so it was not kept. The bench now skips exactly that overflow when the log shows the stepping failing and another stepping completing, and still fails on any other error. The amplifier decks also set the soft start and the wake latch to their running levels as a nodeset.

## Line step over the load range

The line_step row first ran at 1, 50 and 100 uA only. Between those loads the 1 us step of VIN from 1.95 V back to 1.5 V pulled VOUT 254.3 mV low at 5 uA and 203.9 mV at 20 uA at tt, 263.0 and 198.5 mV at slow and 247.5 and 213.2 mV at fast (linestep bench at iload = 5e-6 and 2e-5 on the circuit before the changes below). The row now runs at 1, 5, 20, 50 and 100 uA.

During the fall the pass gate stays on Cc with VOUT, so the pass device's Vsg drops by the whole step and it turns off. At tt and 5 uA the gate sits at 1.271 V before the step and must reach 0.801 V, about 9 pC through Cc, but it had moved 64 mV by the end of the edge. The rectified boost on VOUT gives only about 0.7 uA while VOUT falls at 50 mV/us, the clamp acts about 2 us after the edge, and the pass device stays off for about 5 us while the load discharges VOUT (0.939 V at 306 us). Vref dips by 40 mV with the same step (ldo_core alone with VOUT held at 1.2 V), but the deck with an ideal 0.592 V source at the amplifier's reference input still gave 234 mV, so the amplifier's slow gate is the main part. At 50 and 100 uA the faster fall of VOUT drives the boost harder, which is why the original loads hid the miss.

**Supply boost into the tail.** 5.4 pF from VIN to a second boost node, switched into the tail through a copy of xboostsw with its own 8 nA keeper, gave 250.6, 253.2 and 239.6 mV at 5 uA at tt, slow and fast. The pair is balanced when VIN starts to fall, so the burst splits between its sides, and the mirror node fell from 0.95 V to 0.42 V during the edge and pulled the gate back up. After a rise of VIN the node also needed most of the 150 us between the bench's steps to return through the keeper.

**Supply kick on fb.** A capacitor from VIN to the amplifier's fb input unbalances the pair at the start of the edge, so the boost's burst reaches the gate. At tt and 5 uA, 0.75 pF alone gave 242.8 mV, with the 5.4 pF boost 225.0 mV, 1.5 pF with 5.4 pF 204.4 mV, and 3 pF with 14.4 pF 160.3 mV. The kick was then moved into ldo_pass as part of the divider's lower capacitor, so that the stab bench, which breaks the loop at the amplifier's input, sees it on the divider. With two of the three units to VIN (3.4 pF), 14.4 pF of boost and a diode keeper every load was met, but the worst was 194.0 mV at slow and 50 uA. There VOUT rose 191 mV above its level after the fall, because the kick decays with the divider in about 15 us and holds VOUT high while the loop is fast. With an 8 nA sink as keeper the boost node added 7 nA to iq_lp (0.796 against 0.789 uA at tt, lp bench), and a diode-connected lvt keeper added 0.6 nA.

**One unit of kick, wake on a rise of VIN.** With one unit of 1.68 pF to VIN, the worst step was 172.1 mV with 14.4 pF of boost, 166.7 mV with 18 pF and 160.9 mV with 21.6 pF, each at slow and 5 uA. 18 pF is kept. In the low-power mode the step of VIN up in a gap at fast and 1 uA then rose 301.8 mV (lpline bench). The kick lifts fb, so the sleeping amplifier raises the gate slightly and the load detector no longer trips during the edge, and qhigh woke the amplifier about 0.6 us later than before. A device from qhigh to ground driven by the boost node wakes it on the edge: 150.0 mV as a standard nfet, and 137.6 mV as an lvt nfet, which however leaked enough at fast to keep the amplifier awake (1.52 uA against 1.09 uA in the mode, lp bench). The standard device is kept. A standard nfet as the boost switch gave 194.0 mV at slow and 5 uA and was not kept.

The kept circuit gives, from the linestep bench on the amplifier before the power-up changes of the previous section were merged with it:

| iload | tt | slow | fast |
|---|---|---|---|
| 1 uA | 143.8 mV | 152.8 mV | 150.8 mV |
| 5 uA | 149.5 mV | 166.7 mV | 139.3 mV |
| 20 uA | 105.8 mV | 103.6 mV | 114.4 mV |
| 50 uA | 75.2 mV | 70.9 mV | 81.4 mV |
| 100 uA | 54.8 mV | 67.8 mV | 56.3 mV |

Between the row's loads, 3 uA gives 176.2 mV at slow, the worst found, and 2 and 10 uA give 174.9 and 136.8 mV there. At heavy load the step up is now the larger one, since the kick also pulls the gate up on a rise.

**Logic edge read as a false point.** With mismatch, 3 of 30 cal runs in one whole run and 4 of 30 in the next gave no value for vout_cal_mismatch, because the post script refused trim2 at -0.17 V to -0.29 V. The dip lasted about 1.5 ns, just before trim2 rose during the search (tt sample 5 at 671.41 us), and is the kick of the buf_2's first stage on its lightly loaded output. The check against the supply exists to refuse a run on a false operating point, which lasts, so on the calibration's outputs it now counts only an excursion longer than 20 ns, and the run above gives its figures.

## Clean-clone run of 51c6261

`.ci/run` on a clean clone of 51c6261, on 8 cores shared with another simulation run, did not sign off signoff/ldo.toml and ran past 30 minutes. The causes found after it, and what was changed:

**vboot runs at slow stopped on a time step too small.** The runs with vboot at 0 V and with vboot late stopped at 0.519 ms, at the body of an input device of ldo_uvlo's vboot comparator. The record showed the cause 370 us earlier: as VOUT came up at 146 us, the run at a 500 ns step landed on a state with VOUT at 2.35 V above a 1.5 V supply and 6.3 mA flowing back into the supply, which no circuit without a source of its own can reach, and stayed there. The same deck run to 0.2 ms with the gear method or at a 200 ns step came up to a peak of 1.283 V. The bench now steps at 200 ns, and vboot_absent at slow (boot = 0) reads 6.955%, 6.955% at 100 ns and 6.961% at 50 ns. The post script of the vboot bench now refuses any node beyond the supply, as the calibration's does. The 6.2% of the earlier run was taken at 500 ns on the amplifier before the supply boost, not on this one, and the margin at slow is small: VOUT there peaks at 1.283 V 5 us after rst_n and settles to 1.227 V over about 40 us, on the tail of Vref.

**Model bench.** Three faults, each found by running the bench alone at tt (`signoff sim signoff/ldo.toml model --corner tt`):

- The open-loop sweeps of the amplifier took 362 s, because nearly every point fell back to dynamic gmin stepping (76 of 81 points in one sweep), about 0.14 s a point. Raising ngspice's DC iteration limit to 1000, a shunt on every node or other tolerances did not change that. Removing groups of devices from a copy of the netlist showed that the low-power mode's window detectors cause it: with every detector, load and starved detector, wake gate, shifter, keeper and the limit taken out, 1 point of 81 stepped, and with the window detectors alone put back, 71 did. Replacing the detectors' 0.42/16 um tail sinks by ideal 4 nA sources fixed it in that reduced copy but not in the whole amplifier (67 points), so the cause is shared and was not found further. The sweeps now step 40 uV rather than 10 uV: the crossings read from a cubic through four points came within 1.2 nV of those from the 10 uV sweeps (the 7 tables of one run at tt, resampled), and the step takes 134 to 140 s.
- The check run refused code 20 of the search at tt, where VOUT still moved by 0.229 mV between the last two 10 us windows of a 60 us hold, against 0.2 mV. Vref now settles through the core's 1.8 pF filter and the soft start's 1.8 pF, a tail of about 13 us, where the earlier circuit had about 8 us. Each hold is 80 us.
- The override's holds, 25 of the model's loop time constants (64 us), left VOUT moving by 1.2 mV after the step from code 17 to 0, against 0.5 mV. The model's time constant is the loop's alone (2.57 us at tt), while the closed-loop transistors settle with 15.3 us to 63% (tau_check_us), because the model leaves out Vref's filter. No hold is now shorter than 120 us. That the model settles six times faster than the transistors is open; no row judges settling, and the model bench prints both figures.

With these the bench ran to its figures at tt in 12.5 minutes beside seven other runs (model_vout 0.28 mV, model_fit_error 0.60 mV, model_temp_error 0.84 mV, override_vout 0.61 mV), and its time-out is 25 minutes.

**Step benches under-resolved their undershoots.** The loadfull, loadstep, linestep, lpload, lpline, lpwake, lp, lppowerup and short decks ran at ngspice's default trtol of 7. load_step_full at fast read 183.9 mV there, but 192.4 mV with the time step held under 10 ns and 192.2 mV at trtol = 1, and lp_load_full at fast read 193.3 mV for several small changes of the circuit and 207 mV for others, which was the time step and not the circuit: 206.7 mV at 10 ns and 207.9 mV at 2 ns for the same netlist. Every one of those decks now runs at trtol = 1, which costs about 2% more points. The decks with the co-simulated logic run at trtol = 1 already, since ngspice sets it for XSPICE devices.

**Level before a drag from a plain mean.** The lpwake post script took VOUT's level before each drag as the plain mean of the points in the 5 us ahead of the drag's edge. At trtol = 1 the simulator crowds points at the edge, where VOUT has begun to fall, and lp_wake_window read 6.7% at tt instead of 0.23% (a level of 1.118 V where the time-weighted mean is 1.190 V); at trtol = 7 the same bias had given 1.26%. The level is now a time-weighted mean up to the last point before the edge, with tests. The lpload and lpline post scripts use the same function, and their figures did not move, since their moments are the steps' own start.

**Full load step from sleep, with the step resolved (row lp_load_full, open at fast).** On the amplifier of 51c6261, at trtol = 1, the step from no load to 100 uA in a gap gives 199.6, 189.7 and 207.7 mV at tt, slow and fast (lpload bench). In sleep the tail rests on the 8 nA of the boost's keeper, so the rectified boost must pull the tail down by about 0.3 V before the pair sinks microamps from the gate, and the load detector wakes the amplifier only about 230 ns into the step at fast, with VOUT already 190 mV low. The attempts, each on the lpload deck at fast run to the first step with trtol = 1:

| Attempt | Step in a gap at fast |
|---|---|
| As built | 207.9 mV |
| Load detector's pfet doubled (0.84/0.25 um), threshold near 20 uA | 205.7 mV |
| Load detector's sink at 0.5/0.25 um, 0.42/0.42 um or 1/2 um, for less capacitance on its output | 204.1, 203.5 and 206.0 mV |
| Boost capacitor of 12 or 16 units rather than 8 | 205.6 and 204.4 mV |
| Without the wake on a rise of VIN (xlinewake), at a 10 ns step | 206.9 mV |
| Boost switch 20 or 40 um wide rather than 10 um | 205.6 and 205.8 mV |
| 0.5, 1 or 1.8 pF from VOUT straight to the pass gate | 224.5, 234.6 and 246.0 mV |

A faster wake from sleep needs either more current at rest in the detectors, where iq_lp is within 15 nA of its limit, or a detector that acts on the first tens of millivolts of a fall, which was not found.

**Boost switch widened, not kept.** With the steps resolved, load_step_full at fast is 192.2 mV. A boost switch of 20 um gave 183.0, 170.5 and 162.9 mV at fast, tt and slow, and of 40 um 173.0, 160.8 and 152.9 mV (loadfull bench), with line_step at 144.9 mV at worst, the phase margin with load above 68 deg (stab bench) and iq_lp within 1 nA, since the switch carries only the keeper's 8 nA at rest. But vboot_absent at slow rose from 6.970% to 7.018% at 20 um and 7.50% at 40 um (vboot bench, boot = 0, at chgtol = 1e-16). At slow VOUT peaks just after rst_n, because the step of fb as VOUT snaps up lifts the tail and, through the input pair's gate capacitance, Vref by about 22 mV, which then decays over about 40 us; the wider switch adds to that kick. The switch stays at 10 um, and the 40 um run showed one more false point: at 200 ns the uvlo divider's foot fell from VIN to -2 V between two time points as its switch turned on with VOUT, and the divider's res_xhigh_po then sat at up to 3.7 kV, where the body's voltage coefficient makes the lowest resistor negative. Its 2 fF carry less charge than ngspice's charge tolerance, so the step control did not see the edge; chgtol = 1e-16, 1e-15 and the gear method each avoided it.

**CI time.** The trim bench stepped at 50 ns, and 200 ns gave the same decisions and fb to 0.1 uV at tt in a third of the time (98 s against 32 s a run; 500 ns missed the clock pulse at bit 4). The uvlo bench steps at 200 ns, which moved its thresholds by under 5 uV from 100 ns. The cal bench took 90 s a run at both 100 ns and 200 ns, since the co-simulated logic sets its steps, and stays at 100 ns. Its run now ends 300 us after done rather than 700 us, since VOUT settles within about 100 us at 20 uA (80 s against 90 s at tt, vout_err_pct 0.2943% against 0.2945%, and at slow 0.1806% against 0.1804%); the iq bench, with no load, keeps 700 us. The lpwake bench steps at 100 ns rather than 50 ns (74 s against 102 s at tt, its figures within 0.003%). `.ci/run` on a clean clone of 1ee5507, before the last two changes, took 39.4 minutes on 8 cores with no other run beside it, of which signoff/ldo.toml's spec took 1895 s and its faults 408 s. On 41ffbfd, with them, it took 35.3 minutes (spec 1641 s, faults 404 s), and on 92eced4 35.5 minutes (spec 1589 s, faults 479 s), so CI is still over its 30-minute aim. The cal bench (33 runs, 28% of the spec's processor time), the model bench (16%) and the vboot bench (9%) take most of it.
