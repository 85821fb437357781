.include ldo_analog.spice
.include ldo_logic.spice

* trim4 to trim0 carry the code on the ladder out to the tester: the search's
* result, or test_code while test_en is high
.subckt ldo_top vin vss vout clk rst_n vboot done test_en test_code4 test_code3 test_code2 test_code1
+ test_code0 lp_en trim4 trim3 trim2 trim1 trim0
xanalog vin vss vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 hold vin_ok ea_sleep ldo_analog
xlogic vout vss clk rst_n cmp vin_ok test_en test_code4 test_code3 test_code2 test_code1 test_code0 lp_en
+ trim4 trim3 trim2 trim1 trim0 cmp_clk done hold ea_sleep ldo_logic
.ends ldo_top
