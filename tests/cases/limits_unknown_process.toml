# Corner table that names a process the kit does not have
kind = "analog"
kit = "sky130"

[[corner]]
name = "xx"
process = "xx"
vdd = 1.8
temp = 25
params = {supply = 1.0, cload = 2e-11}
