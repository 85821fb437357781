* fb is the divider tap and fbin the error amplifier's input; every closed-loop
* user passes one net to both, and the stability bench breaks the loop between them.
* hold inserts the half-LSB segment and turns the bleed off (done, or the tester's
* override); ea_sleep high turns the error amplifier and its bias off between the
* windows of the low-power mode, and every bench outside that mode ties it low.
.subckt ldo_analog vin vss vout fb fbin vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 hold vin_ok ea_sleep
xcore vin vout vss trim4 trim3 trim2 trim1 trim0 hold vref ibias ldo_core
xea vin vss vref fbin gate vout ibias ea_sleep ldo_ea
xpass vin vout vss gate fb ldo_pass
xcmp vout vss fb vboot cmp_clk cmp ldo_cmp
xuvlo vin vout vss vboot hold vin_ok ldo_uvlo
.ends ldo_analog
