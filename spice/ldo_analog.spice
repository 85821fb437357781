* fb is the divider tap and fbin the error amplifier's input; every closed-loop
* user passes one net to both, and the stability bench breaks the loop between them.
.subckt ldo_analog vin vss vout fb fbin vboot cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok
xcore vin vout vss trim4 trim3 trim2 trim1 trim0 done vref ibias ldo_core
xea vin vss vref fbin gate vout ibias ldo_ea
xpass vin vout vss gate fb ldo_pass
xcmp vout vss fb vboot cmp_clk cmp ldo_cmp
xuvlo vin vout vss vboot done vin_ok ldo_uvlo
.ends ldo_analog
