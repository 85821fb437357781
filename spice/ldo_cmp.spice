.subckt ldo_cmp vdd vss inp inn clk out

* input pair
* 20 um2 each, about 1.7 mV of offset at 1 sigma from the pair, since the kit's
* lvt mismatch is 5.5 mV um per device; larger pairs kick fb harder
xmin1 drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2 drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail switch
* weak on purpose, to lengthen the integration before the latch fires
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch
* 2 um2 each keeps the latch's share of the offset well under the pair's
xmn3 latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6 latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vdd while clk is low
* 1 um2 each rather than minimum size: at minimum size their threshold
* mismatch, acting while the tail turns on, gave a 12 mV wrong decision in
* the trim bench (fast, sample 9)
xmp7 latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8 latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp9 drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp10 drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers, minimum size
* equal loads on both latch nodes whatever the held state; the nand inputs
* alone would load them unequally and make each decision lean on the last
xmp11 set_b latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn12 set_b latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp13 reset_b latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn14 reset_b latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp15 set_n set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn16 set_n set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp17 reset_n reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn18 reset_n reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset latch, minimum size except the two devices that favour out low
* Doubled width on xmp24 and xmn22 leads the operating point to out low. The
* symmetric latch settled with both outputs near mid-supply, drawing current
* from vout. Neither device loads set_n or reset_n.
xmp19 out set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp20 out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn21 out set_n stack_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn22 stack_p out_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp23 out_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp24 out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn25 out_b reset_n stack_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn26 stack_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* inn ballast
* matches the divider's 10 pF at fb, so that the gates' charge at the clock edge
* moves both inputs alike and the kick stays common mode
xcinn1 inn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcinn2 inn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcinn3 inn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcinn4 inn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5

* wire loads
cw_inp inp vss 3f
cw_inn inn vss 3f
cw_tail tail vss 2f
cw_drain_p drain_p vss 2f
cw_drain_n drain_n vss 2f
cw_latch_p latch_p vss 2f
cw_latch_n latch_n vss 2f
cw_out out vss 3f
cw_out_b out_b vss 2f
cw_clk clk vss 4f

.ends ldo_cmp
