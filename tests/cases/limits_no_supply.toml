# Corner table whose second corner has no supply
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
params = {supply = 1.0, cload = 2e-11}

[[corner]]
name = "ss_0C_lo"
process = "ss"
vdd = 1.62
temp = 0
params = {cload = 2e-11}
