# Corner table with a repeated point, listed out of order
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_0C_lo"
process = "ss"
vdd = 1.62
temp = 0
params = {supply = 0.9, cload = 2e-11}

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
params = {supply = 1.0, cload = 2e-11}

[[corner]]
name = "ss_0C_corehi_iolo"
process = "ss"
vdd = 1.98
temp = 0
params = {supply = 0.9, cload = 2e-11}
