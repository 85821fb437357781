* supply-cancelling current reference: Iref = I1 - a*I2, after
* "A 0.5V, pico-watt, 0.06%/V / 0.03%/V low supply sensitive current/voltage
* reference without using amplifiers and resistors", section II.A, equations 4 and 5
.subckt ldo_ref vin vss vref ibias n2g

* bm1, cascoded, about 90 nA a branch
* every mirror here runs in weak or moderate inversion, where Vth mismatch
* goes straight into Iref, so the units are long and wide (5/8 and 7/8)
xmp1a1 pa1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1a2 pa1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1a3 pa1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1a4 pa1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1ac n1t p1c pa1 vin sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1b1 pb1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1b2 pb1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1b3 pb1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1b4 pb1 p1g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1bc p1g p1c pb1 vin sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* low-voltage cascode bias: the branch current across each resistor sets
* the drain voltage of the main device under its cascode (about 0.15 V)
* every resistor here and in ldo_vref is a serpentine of 4.32 um stripes
* drawn side by side in one orientation, here 36, 49, 14 and 28 stripes for
* rp1, rn1, r1 and r2; l is the length that extraction gives, 4.45 um a
* stripe and 1.07 um for the ends, and keeps r1 at half of r2
xrp1 p1g p1c vss sky130_fd_pr__res_xhigh_po_0p35 l=161.27
xrn1 n1t n1g vss sky130_fd_pr__res_xhigh_po_0p35 l=219.12

* diode of twelve units, matched to the twelve of the I1 copy for a
* copy error near 1.5 %; cascodes are 5/2 so they keep gain at small headroom
xmn1ac n1g n1t na1 vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1a1 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a2 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a3 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a4 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a5 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a6 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a7 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a8 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a9 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a10 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a11 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1a12 na1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1bc p1c n1t nb1 vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* k = 4, forty-eight units
xmn1b1 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b2 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b3 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b4 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b5 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b6 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b7 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b8 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b9 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b10 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b11 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b12 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b13 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b14 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b15 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b16 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b17 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b18 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b19 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b20 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b21 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b22 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b23 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b24 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b25 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b26 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b27 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b28 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b29 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b30 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b31 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b32 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b33 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b34 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b35 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b36 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b37 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b38 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b39 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b40 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b41 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b42 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b43 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b44 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b45 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b46 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b47 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1b48 nb1 n1g r1t vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xr1 r1t vss vss sky130_fd_pr__res_xhigh_po_0p35 l=63.37

* bm2, plain, about 70 nA a branch; the 1 um nmos lets I2 rise about 10 %/V
xmp2a1 n2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2a2 n2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2a3 n2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2a4 n2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2b1 p2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2b2 p2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2b3 p2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2b4 p2g p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2a n2g n2g vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b1 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b2 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b3 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b4 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b5 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b6 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b7 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b8 p2g n2g r2t vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr2 r2t vss vss sky130_fd_pr__res_xhigh_po_0p35 l=125.67

* subtractor: the I1 copy sinks, the a*I2 copy sources, the diode takes Iref
xmc11 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc12 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc13 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc14 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc15 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc16 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc17 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc18 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc19 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc110 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc111 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc112 nc1 n1g vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc1c sub n1t nc1 vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* a, two units in series against the four of xmp2b (0.147 from simulation);
* it nulls dIref/dVIN at tt, where dI1/dVIN is 0.5 nA/V and dI2/dVIN 7.2 nA/V
xma1 ma p2g vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xma2 sub p2g ma vin sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmref1 sub sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmref2 sub sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmref3 sub sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmref4 sub sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

* output copies: Iref to ldo_vref, cascoded, and the error amplifier's bias
xmov1 pov sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmov2 pov sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmov3 pov sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmov4 pov sub vin vin sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmovc vref p1c pov vin sky130_fd_pr__pfet_01v8 w=7 l=1 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmob ibias sub vin vin sky130_fd_pr__pfet_01v8 w=5 l=8 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up: the capacitor lifts stx with vin, and the stack pulls it back
* once both multipliers run, after which only leakage flows; the 0.2 pF
* still lifts stx above the stack's leakage on a 1 ms ramp at ff and 70 C
xcst vin stx sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xms1 p1g stx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 p2g stx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsx1 stx n1g sx vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsx2 sx n2g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends ldo_ref
