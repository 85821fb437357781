.subckt ldo_ea vin vss vref fb gate vout ibias sleep

* sleep
* Between the windows of the low-power mode the amplifier's currents stop but
* its bias is held, so that it wakes within nanoseconds with its fast paths in
* place. ibias is blocked in series, so ldo_core's copy stops drawing its
* 80 nA, and xbiashold cuts the diode xbias from bias, which then holds its
* level on xbiascap and the gates it drives. xtailon cuts the tail's sinks
* from the pair. The rectified boost needs no current, so a fast fall of VOUT
* still pulls the gate down in sleep. The pass gate floats on Cc and follows
* VOUT, so a step of VIN or of the load moves VOUT, and four detectors then
* wake the amplifier at once.
xbiason ibias enable biasd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long for little leakage from the held bias at fast
xbiashold biasd enable bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.8 pF more on the held bias, which drooped 11 mV over a gap without it
xbiascap bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* In the sinks' drain, because a switch in their sources let a floating node
* lift the held bias by 33 mV through their gate-source capacitance. About
* 400 ohm, 8 mV at a 20 uA lift of the tail.
xtailon tail enable tailsw vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window detectors
* Two 5T comparators on fb and vref, each with 4 nA from the held bias. The
* input on the output side is one unit against two on the diode side, so a
* comparator trips at nUt*ln2, about 25 mV at fb. Its output pulls low
* through the input device. qlow is low while fb is low, qhigh while fb is
* high.
xlowtail lowtail bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowfb1 lowm fb lowtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowfb2 lowm fb lowtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowref qlow vref lowtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowd lowm lowm vout vout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowo qlow lowm vout vout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhightail hightail bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhighref1 highm vref hightail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighref2 highm vref hightail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighfb qhigh fb hightail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighd highm highm vout vout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigho qhigh highm vout vout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load detector
* About 1/240 of the pass device against about 160 nA, so heavy rises above
* about 40 uA of load, and above that the amplifier's 350 nA is under 1% of
* the load, so it stays on and a release meets an amplifier awake. The sink's
* gate is tailg, which a fall of VOUT pulls down through xctg, so on a fast
* load step the threshold falls with VOUT, and at fast the amplifier wakes
* about 0.2 us into a 100 ns step to 100 uA. It is short, so that its gate
* loads tailg by only 17 fF.
xheavys heavy gate vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xheavyn heavy tailg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqheavyp qheavy heavy vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqheavyn qheavy heavy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* starved detector
* A copy of the clamp's xshort carries the pass device's shortfall below the
* clamp's threshold, about 100 nA, which is less than the divider draws. A
* fall of VIN turns the pass device off within a microsecond at light load,
* long before fb leaves its window with vref kicked down by the same step.
xstarvep starve sense vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xstarven starve bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqstarvep qstarve starve vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqstarven qstarve starve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wake gate, on vout
* awake = not (sleep and qlow and qhigh and qheavy and qstarve)
* awake rises within nanoseconds but falls through about 40 nA from xwakeslow
* into xwakecap (0.2 pF), so every wake lasts at least 3 us. heavy clears as
* soon as the pass current falls after a release, about 1 us before the
* window comparators, whose tails are only 8 nA, have caught the overshoot.
xwakep1 awake sleep vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwakep2 awake qlow vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwakep3 awake qhigh vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwakep4 awake qheavy vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwakep5 awake qstarve vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwaken1 awake sleep wake1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwaken2 wake1 qlow wake2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwaken3 wake2 qhigh wake3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwaken4 wake3 qheavy wake4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwaken5 wake4 qstarve wake5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwakeslow wake5 bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwakecap awake vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdozep dozing awake vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdozen dozing awake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dozing carries as much capacitance as awake, so that on a fast rise of VOUT
* at power-up its one pull-up lags the five on awake. Without it dozing rose
* with VOUT and flipped the shifter asleep for 0.4 us at VOUT = 0.81 V at slow.
xdozecap dozing vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* level shifter to vin, awake by default
* xshiftnb flips the latch from the wake gate against the long, weak
* xshiftpb. xshiftp is the stronger pull-up, so enable rises first as VIN
* ramps from zero, and xshiftn pulls against it only with a regulated VOUT.
xshiftp enable enableb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshiftpb enableb enable vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshiftn enable dozing vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshiftnb enableb awake vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias, 80 nA in, 200 nA tail
xbias biasd bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tailsw bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load-adaptive tail
* A replica of a hundredth of the pass device adds six times its current to
* the tail, so the amplifier slews faster as the load grows while the idle
* tail, which sets the phase margin at no load, stays near 300 nA. xadlim caps
* the addition near 5 uA. Without the cap the operating point can latch with
* the pass gate low, where the extra tail pulls the tail and mirror nodes to
* ground and the pair no longer steers. The replica is kept at the pass
* device's length because a longer one, less sensitive to VIN, gave up 50 to
* 70 mV of the line and load steps.
xadsense adapt gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadiode adapt adapt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadtail tailsw adapt adlim vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadlim adlim bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* tail lift on a rise of VOUT
* 100 nA at rest. A rise of VOUT lifts tailg through xctg for about 20 us
* (10 MOhm), which multiplies this current while the gate is pulled up after
* a load release or a supply step. A fall only removes these 100 nA.
xtailup tailsw tailg vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrtg bias tailg vss sky130_fd_pr__res_xhigh_po_0p35 l=1750
xctg tailg vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input pair, wide to hold the tail above 0.15 V at slow
* the output is on the vref side, so fb above vref raises the gate
xinr gate vrefsoft tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinf mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
* 2/1 rather than 4/2 or 8/4: the amplifier's systematic offset follows VIN
* through the drain voltages of the two sides, and at this size it moves
* against the reference's own line slope, which gives 58.9 dB of DC supply
* rejection at slow (50.7 dB at 4/2, 46.7 dB at 8/4)
xldf mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldr gate mirror vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller compensation
* Rz (150 kOhm) is far above 1/gm of the pass device at mid load (about
* 6 kOhm), so the zero sits in the left half plane and adds phase at light
* load, where the output pole is lowest. Above the zero the loop gain levels
* off near beta*gm1*Rz, below 0 dB at light load. With the adaptive tail at
* 100 uA it is above 0 dB and the loop crosses near 4 MHz, still with more
* than 60 degrees. Rz of 300 kOhm gave 40 degrees at no load but 25 at
* 100 uA, and that is what limits Rz.
xrz gate zero vss sky130_fd_pr__res_xhigh_po_1p41 l=101
xcc zero vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* tail boost
* A fast drop of VOUT pulls the tail down through xboost, and the vref-side
* device then sinks a burst from the gate well beyond the tail current.
* xboostsw passes a fall freely but a rise only as its subthreshold current,
* because the gate is at ibias. Tied straight to the tail, a rise of VOUT
* lifted the tail, starved the pair for 5 to 8 us and let VOUT follow a
* supply step up.
xboost boost vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xboostsw tail bias boost vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* About 8 nA through xboostsw keeps it at the edge of conduction. In sleep the
* tail has no other current, and without this the boost node rose to the
* tail's idle level, so VOUT had to fall 200 mV before the boost acted.
xboostkeep boost bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply boost
* A fall of VIN pulls lineboost down through 18 pF and xlinesw draws about
* 8 uA from the tail during a 1 us step, which the kick on fb steers to the
* gate side. Without it the gate could not follow a fall of VIN, the pass
* device turned off for about 5 us and VOUT fell 254 to 263 mV at 5 uA.
* 14.4 pF gave 172 mV at 5 uA at slow, 18 pF 167 mV and 21.6 pF 161 mV.
xlinecap vin lineboost sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10
xlinesw tail bias lineboost vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The keeper is a diode rather than a copy of xboostkeep, which added 7 nA to
* iq_lp. The diode draws under 1 nA at rest and clamps a rise of VIN near
* 0.6 V, from which it returns within tens of microseconds.
xlinekeep lineboost lineboost vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A rise of VIN in a gap wakes the amplifier through qhigh once lineboost
* passes a threshold. The kick alone lifts the pass gate a little in sleep,
* the load detector then missed the step at fast and VOUT rose 302 mV at
* 1 uA. A standard device, since an lvt one leaked enough at fast to hold
* the amplifier awake (1.52 uA in the mode).
xlinewake qhigh lineboost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate clamp
* A tenth of the pass device senses its current against a sink of about
* ibias/9. Below 70 to 120 nA in the pass device, well under the divider's
* own current, the shortfall is mirrored up 320 times into a pull-down on
* the gate, so the gate cannot wind up to VIN after a load release. The sink
* is kept this small because the replica sees less drain voltage than the
* pass device at 1.95 V, and DIBL then makes it read low.
* The mirrors are small 0.5/0.5 units so that the 8 nA sink pulls sense
* down within about 2 us when a fall of VIN turns the pass device off at
* light load; 2/1 units took 10 us, and VOUT fell 217 mV at 1 uA at slow.
xsense sense gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfloor sense bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort sense sense vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xshortm pull sense vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpulld pull pull vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xclamp gate pull vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=40 ad=0.15 as=0.15 pd=1.6 ps=1.6
* In sleep the clamp's gate is grounded, since its 1 to 40 mirror otherwise
* turned the leakage of xshortm into 0.67 nA out of the gate at tt, which
* moved VOUT 30 mV/ms on Cc. About 50 pA is left at tt and 120 pA at fast,
* 1 to 3 mV over a gap.
xclampoff pull dozing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current limit
* A copy of one pass unit at twice its length feeds lim against xlimref, 20
* to 1 in W/L on the bias diode, so the limit is near 300 uA at slow with
* VOUT shorted and rises with VOUT through xlimfold, well above the 100 uA
* load and its recovery during a load step. At the pass device's own length
* the limit fell to about 70 uA at slow, below the rated load, and a 100 uA
* sink then held VOUT below ground in an operating point. A wider xlimref
* raised it as well but loaded the bias node, and load_step_full at fast went
* from 197.0 to 200.5 mV. Above the limit the excess flows into xlimd and is
* mirrored 2 x 5 into a pull-up on the gate. Mirrors keep the loop linear; an
* inverter in place of xlimd relaxed at about 1.7 MHz during a short.
xlimsense lim gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimref lim bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlimfold lim vout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* in sleep the bias is off, so lim is held low instead
xlimsleep lim sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* with the bias off and VOUT near 0.6 V the limit and the level shifter can
* hold each other in an operating point, so a limit also passes ibias around
* the sleep switch (psrr bench at fast settled at VOUT = 0.589 V without it)
xbiaslim ibias lim bias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlimd lim lim vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimn limb lim vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimup limb limb vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimp gate limb vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-up hold
* At power-up the amplifier's bias switch takes its gate from VOUT through
* the level shifter, so with VOUT held low the bias would never arrive.
* voutlow, high while VOUT is below about 0.5 V, passes ibias around the
* switch. The caps couple both nodes up with VIN, because a pull-up from a
* pfet conducts only above about 0.9 V of VIN, too late to keep the gate up.
* The 2 x 20 um pfets hold voutlow statically and draw nA at VOUT = 1.2 V.
xlowc vin voutlow sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlowup voutlow vout lowmid vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowup2 lowmid vout vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowdn voutlow vout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbiasup ibias voutlow bias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* unbiased stays at VIN until the bias mirror discharges its 0.2 pF, in about
* 10 us at slow. Until then xhold, an lvt follower with its p-well on the
* gate, keeps the gate within about 0.45 V of VIN and the pass device off.
* xholdbi is three units wide because at 0.42 um it took 20 us at slow.
xholdc vin unbiased sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdbi unbiased bias vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.37 as=0.37 pd=2.84 ps=2.84
xhold vin unbiased gate gate sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* soft start
* While VOUT is near 0 V the ladder's inverters give code 31, and Vref of the
* starting core overshoots to 0.95 V, so the amplifier's reference is clipped
* at softstart less one threshold. softstart is released with the bias and
* rises through 6.9 MOhm on 1.8 pF (12 us), then xsoft sits in deep triode and
* passes Vref without offset. VOUT then peaks at 1.27 V and is within 7% of
* its level 46 us after a 100 us ramp at slow, before a reset released 50 us
* after the ramp. xcsoftref holds vrefsoft against the input pair, whose gate
* capacitance otherwise lifted it with the tail as VOUT rose and gave a peak
* of 1.30 V at slow.
* The current limit pulls softstart down as well, so that VOUT starts softly
* again when a short is released; without that VOUT overshot by 192 mV at tt
* and 263 mV at slow.
xrsoft vin softstart vss sky130_fd_pr__res_xhigh_po_0p35 l=1200
xcsoft softstart vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsoftrst softstart unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoftlim softstart lim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoft vref softstart vrefsoft vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsoftref vrefsoft vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vrefsoft is cleared while the bias is absent and during a limit, since a
* short pumped it to VIN at slow, where the follower could not pull it down
* and VOUT came back at VIN
xsoftclr vrefsoft unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoftclrlim vrefsoft lim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_sleep sleep vss 2f
cw_awake awake vss 3f
cw_dozing dozing vss 2f
cw_enable enable vss 3f
cw_enableb enableb vss 2f
cw_biasd biasd vss 2f
cw_tailsw tailsw vss 5f
cw_lowtail lowtail vss 1f
cw_lowm lowm vss 1f
cw_qlow qlow vss 2f
cw_hightail hightail vss 1f
cw_highm highm vss 1f
cw_qhigh qhigh vss 2f
cw_heavy heavy vss 1f
cw_qheavy qheavy vss 2f
cw_starve starve vss 1f
cw_qstarve qstarve vss 2f
cw_wake5 wake5 vss 1f
cw_bias bias vss 3f
cw_gate gate vss 5f
cw_tail tail vss 3f
cw_adapt adapt vss 2f
cw_tailg tailg vss 2f
cw_boost boost vss 2f
cw_lineboost lineboost vss 2f
cw_mirror mirror vss 3f
cw_sense sense vss 2f
cw_pull pull vss 2f
cw_lim lim vss 2f
cw_limb limb vss 2f
cw_unbiased unbiased vss 2f
cw_softstart softstart vss 2f
cw_vrefsoft vrefsoft vss 2f
cw_voutlow voutlow vss 2f
cw_lowmid lowmid vss 1f
.ends ldo_ea
