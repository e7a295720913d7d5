* Driver sizing transient: the 50 Mb/s rise and fall of the edges bench

* The sizing loop fills the fields in braces and writes the deck into each run's folder
* (build/outbuf/sizing/ROUND/runs/NN_CORNER/slew.sp), where ngspice -b slew.sp repeats it.
.lib {library} {process}
.include {netlist}
.temp {temp}

* set the pad supply, mode and codes
.param vdd = {vdd}
.param io_supply = {vddio}
.param cload = {cload}
.param clk_mhz = {clk_mhz}
.param mode_level = {mode_level}
.param pf_level = {p_fast}
.param ps_level = {p_slow}
.param nf_level = {n_fast}
.param ns_level = {n_slow}

* place the edges as the edges bench does
.param edge = 100p
.param bit_slow = 20n
.param t_rise = {{1/(clk_mhz*1e6)}}
.param t_fall = {{t_rise + bit_slow}}
.param t_stop = {{t_fall + 35n}}

Xdut {ports} {cell}

* drive the supplies
Vvdd VDD 0 {{vdd}}
Vvss VSS 0 0
Vddio_q VDDIO_Q 0 {{io_supply}}
Vddio VDDIO 0 {{io_supply}}
Vssio VSSIO 0 0

* drive the static inputs, and DOUT up and down once
Vmode MODE 0 {{mode_level}}
Vpcode1 PCODE1 0 {{pf_level}}
Vpcode0 PCODE0 0 {{ps_level}}
Vncode1 NCODE1 0 {{nf_level}}
Vncode0 NCODE0 0 {{ns_level}}
Voe OE 0 {{vdd}}
Vdout DOUT 0 pwl(0 0 {{t_rise}} 0 {{t_rise + edge}} {{vdd}} {{t_fall}} {{vdd}} {{t_fall + edge}} 0)

* load PAD through the pin current sense
Vpad PAD LOAD 0
Cload LOAD 0 {{cload}}

* pass the timeline to the measurements
.csparam t_rise = {{t_rise}}
.csparam t_fall = {{t_fall}}
.csparam t_stop = {{t_stop}}
.csparam io_supply = {{io_supply}}
.csparam cload = {{cload}}

* Cap the step at 100 ps and tighten the step control, which keeps the slews and charges of
* fixed 5 ps steps for much less CPU (the CI budget, section "Sizing transients"). The default
* solver stays, because with KLU two signed crowbar charges of a sizing run moved by more than 0.1 %.
.options reltol=1e-4 trtol=1

.control
set num_threads=1
tran 100p $&t_stop 0 100p

* measure the slew between 20 and 80 % of VDDIO
let pad_20 = 0.2*io_supply
let pad_80 = 0.8*io_supply
meas tran pad_rise_20 when v(pad)=$&pad_20 rise=1 from=$&t_rise
meas tran pad_rise_80 when v(pad)=$&pad_80 rise=1 from=$&t_rise
meas tran pad_fall_80 when v(pad)=$&pad_80 fall=1 from=$&t_fall
meas tran pad_fall_20 when v(pad)=$&pad_20 fall=1 from=$&t_fall
let slew_rise_vns = 0.6*io_supply/((pad_rise_80 - pad_rise_20)*1e9)
let slew_fall_vns = 0.6*io_supply/((pad_fall_20 - pad_fall_80)*1e9)

* integrate the current out through VSSIO on the rise and in from VDDIO on the fall
let crowbar_out = i(vssio)
let crowbar_in = -i(vddio)
let rise_end = pad_rise_80 + 5n
let fall_end = pad_fall_20 + 5n
meas tran charge_rise_signed integ crowbar_out from=$&t_rise to=$&rise_end
meas tran charge_fall_signed integ crowbar_in from=$&t_fall to=$&fall_end
let crowbar_rise_signed_pct = 100*charge_rise_signed/(cload*io_supply)
let crowbar_fall_signed_pct = 100*charge_fall_signed/(cload*io_supply)

* print the figures
print slew_rise_vns slew_fall_vns
print crowbar_rise_signed_pct crowbar_fall_signed_pct
.endc
.end
