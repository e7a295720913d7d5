# Output buffer I/O specification

kit = "sky130"
load = "20 pF"

[vdd]
nominal = "1.8 V"
tolerance = "10 %"

[temperature]
min = "0 C"
max = "100 C"

[mode.1v8]
vddio = "1.8 V"
tolerance = "10 %"
slew_min = "0.5 V/ns"
slew_max = "1.5 V/ns"

[mode.3v3]
vddio = "3.3 V"
tolerance = "10 %"
slew_min = "0.8 V/ns"
slew_max = "2.4 V/ns"

# share of CL*VDDIO per edge
[crowbar]
max = "5 %"

[nonoverlap]
gap_min = "50 ps"

[detector
clock = "25 MHz"
