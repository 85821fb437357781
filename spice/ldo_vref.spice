.subckt ldo_vref vref vout vss trim4 trim3 trim2 trim1 trim0 done

* diode on top of the ladder, body at vss: four lvt units of 1.2/1, two
* strings of two, so W/L is 1.2 at 4.8 um2 of gate
* in moderate inversion its Vgs falls about 0.5 mV/C, little enough that the
* ladder's PTAT part nulls it near 0.6 V; a wide standard diode falls
* 0.8 mV/C and would need about 0.67 V
xmd1 vref vref md vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmd2 md vref lt vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmd3 vref vref md vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmd4 md vref lt vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

* ladder from ground: r0, half lsb, then 1, 2, 4, 8 and 16 lsb; one lsb
* is 57.6 kOhm, 6.35 mV at vref at 27 C with the diode's body effect
* each is a serpentine of 4.32 um stripes, 19 for r0 and 1, 2, 4, 9, 18
* and 36 for the rest; 9, 18 and 36 make up for the serpentine's fixed end
* length and keep each step within 0.12 lsb of binary, and the lone stripe
* of the half lsb is 0.44 lsb
xr0 vss l0 vss sky130_fd_pr__res_xhigh_po_0p35 l=85.62
xrh l0 l1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.32
xrb0 l1 l2 vss sky130_fd_pr__res_xhigh_po_0p35 l=9.97
xrb1 l2 l3 vss sky130_fd_pr__res_xhigh_po_0p35 l=18.87
xrb2 l3 l4 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.12
xrb3 l4 l5 vss sky130_fd_pr__res_xhigh_po_0p35 l=81.17
xrb4 l5 lt vss sky130_fd_pr__res_xhigh_po_0p35 l=161.27

* shorting switches, on while their bit is 0; 1/0.15 keeps Ron near 1 kOhm
xsh l0 gh l1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0 l1 g0 l2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 l2 g1 l3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 l3 g2 l4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 l4 g3 l5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 l5 g4 lt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one inverter per bit on vout
xih_p gh done vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xih_n gh done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0_p g0 trim0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0_n g0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1_p g1 trim1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1_n g1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2_p g2 trim2 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2_n g2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3_p g3 trim3 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3_n g3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4_p g4 trim4 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4_n g4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ldo_vref
