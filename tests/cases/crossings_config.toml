kind = "models"
kit = "sky130"

[[bench]]
name = "startup"
deck = "tests/cases/crossings_startup.sp"
post = "python3 bench/measure.py startup"

[[bench]]
name = "unit"
deck = "tests/cases/crossings_unit.sp"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "tt_1v62_low"
process = "tt"
vdd = 1.62
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "tt_1v62_high"
process = "tt"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_1v98_low"
process = "tt"
vdd = 1.98
temp = 27
res = "low"
cap = "low"
