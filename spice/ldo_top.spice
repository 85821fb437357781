.include ldo_analog.spice
.include ldo_logic.spice

.subckt ldo_top vin vss vout clk rst_n vboot done
xanalog vin vss vout fb fb vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok ldo_analog
xlogic vout vss clk rst_n cmp vin_ok trim4 trim3 trim2 trim1 trim0 cmp_clk done ldo_logic
.ends ldo_top
