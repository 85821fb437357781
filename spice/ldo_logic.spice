.subckt ldo_logic vout vss clk rst_n cmp vin_ok test_en test_code4 test_code3 test_code2 test_code1
+ test_code0 lp_en trim4 trim3 trim2 trim1 trim0 cmp_clk done hold ea_sleep

* inputs
* one threshold at half of the nominal vout, so that a slow edge never reads as unknown
aadc [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss) %vd(vin_ok vss) %vd(test_en vss) %vd(test_code4 vss)
+ %vd(test_code3 vss) %vd(test_code2 vss) %vd(test_code1 vss) %vd(test_code0 vss) %vd(lp_en vss)]
+ [clk_d rst_n_d cmp_d vin_ok_d test_en_d test_code4_d test_code3_d test_code2_d test_code1_d test_code0_d
+ lp_en_d] ldo_logic_adc
.model ldo_logic_adc adc_bridge in_low=0.6 in_high=0.6

* search, override and low-power window, ldo_cal in Icarus
* signoff replaces $ROOT with the project's root, so the image is found from any run folder
acal [clk_d rst_n_d cmp_d vin_ok_d test_en_d test_code4_d test_code3_d test_code2_d test_code1_d
+ test_code0_d lp_en_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cmp_clk_d done_d hold_d ea_sleep_d]
+ ldo_logic_cal
.model ldo_logic_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_cal.vvp"]

* outputs
adac [trim4_d trim3_d trim2_d trim1_d trim0_d cmp_clk_d done_d hold_d ea_sleep_d]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a cmp_clk_a done_a hold_a ea_sleep_a] ldo_logic_dac
.model ldo_logic_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=10n t_fall=10n

* output buffers on vout
xbuf_trim4 trim4_a vss vss vout vout trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_a vss vss vout vout trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_a vss vss vout vout trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_a vss vss vout vout trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_a vss vss vout vout trim0 sky130_fd_sc_hd__buf_2
xbuf_cmp_clk cmp_clk_a vss vss vout vout cmp_clk sky130_fd_sc_hd__buf_2
xbuf_done done_a vss vss vout vout done sky130_fd_sc_hd__buf_2
xbuf_hold hold_a vss vss vout vout hold sky130_fd_sc_hd__buf_2
xbuf_ea_sleep ea_sleep_a vss vss vout vout ea_sleep sky130_fd_sc_hd__buf_2

* wire loads
cw_trim4 trim4 vss 5f
cw_trim3 trim3 vss 5f
cw_trim2 trim2 vss 5f
cw_trim1 trim1 vss 5f
cw_trim0 trim0 vss 5f
cw_cmp_clk cmp_clk vss 5f
cw_done done vss 5f
cw_hold hold vss 5f
cw_ea_sleep ea_sleep vss 5f

.ends ldo_logic
