kind = "models"
kit = "sky130"

[models]
no_liberty = "test input of the crossings table"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.95
temp = 70

[[bench]]
name = "linesens"
deck = "benches/linesens.sp"

[[bench]]
name = "stab"
deck = "benches/stab.sp"

[[bench]]
name = "cmpos"
deck = "benches/cmpos.sp"

[[spec]]
name = "vref_line"
figure = "linesens.vref_ls_pct_per_v"
max = 1.0
unit = "%/V"

[[spec]]
name = "phase_margin"
figure = "stab.pm_deg"
min = 45
unit = "deg"
at = {iload = [1e-6, 1e-4]}

[[spec]]
name = "cmp_offset"
figure = "cmpos.offset_mv"
unit = "mV"
stretch = true
