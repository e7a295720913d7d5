* Driver single-pulse bench

* set the pad supply, mode and codes
.param io_supply = {vddio_nom*supply}
.param mode_level = {vddio_nom > 2.5 ? vdd : 0}
.param pf_level = {p_code >= 1 ? vdd : 0}
.param ps_level = {p_code >= 2 ? vdd : 0}
.param nf_level = {n_code >= 1 ? vdd : 0}
.param ns_level = {n_code >= 2 ? vdd : 0}

* place one low pulse on a settled high and one high pulse on a settled low
.param edge = 100p
.param width = 12n
.param t_up = 40n
.param t_low_pulse = 100n
.param t_down = 170n
.param t_high_pulse = 230n
.param t_stop = 300n

Xdut DOUT OE MODE PCODE1 PCODE0 NCODE1 NCODE0 PAD VDD VSS VDDIO_Q VDDIO VSSIO driver

* drive the supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vddio_q VDDIO_Q 0 {io_supply}
Vddio VDDIO 0 {io_supply}
Vssio VSSIO 0 0

* drive the static inputs
Vmode MODE 0 {mode_level}
Vpcode1 PCODE1 0 {pf_level}
Vpcode0 PCODE0 0 {ps_level}
Vncode1 NCODE1 0 {nf_level}
Vncode0 NCODE0 0 {ns_level}
Voe OE 0 {vdd}

Vdout DOUT 0 pwl(0 0
+ {t_up} 0 {t_up + edge} {vdd}
+ {t_low_pulse} {vdd} {t_low_pulse + edge} 0
+ {t_low_pulse + width} 0 {t_low_pulse + width + edge} {vdd}
+ {t_down} {vdd} {t_down + edge} 0
+ {t_high_pulse} 0 {t_high_pulse + edge} {vdd}
+ {t_high_pulse + width} {vdd} {t_high_pulse + width + edge} 0)

Cload PAD 0 {cload}

.csparam t_low_pulse = {t_low_pulse}
.csparam t_high_pulse = {t_high_pulse}
.csparam t_down = {t_down}
.csparam t_stop = {t_stop}
.csparam io_supply = {io_supply}

.options reltol=1e-4 trtol=1

.control
set num_threads=1
tran 100p $&t_stop 0 500p

* find how far PAD travels in each pulse
let pad_50 = 0.5*io_supply
meas tran pad_low_min_v min v(pad) from=$&t_low_pulse to=$&t_down
meas tran pad_high_max_v max v(pad) from=$&t_high_pulse to=$&t_stop
let low_reach_pct = 100*(io_supply - pad_low_min_v)/io_supply
let high_reach_pct = 100*pad_high_max_v/io_supply

* Take the PAD pulse widths at 50% of VDDIO before the next DOUT edge. Each measure
* finds nothing where PAD does not cross, so nothing else is computed from them.
meas tran pad_low_width_s trig v(pad) val=$&pad_50 fall=1 targ v(pad) val=$&pad_50 rise=1 from=$&t_low_pulse to=$&t_down
meas tran pad_high_width_s trig v(pad) val=$&pad_50 rise=1 targ v(pad) val=$&pad_50 fall=1 from=$&t_high_pulse to=$&t_stop

print pad_low_min_v pad_high_max_v low_reach_pct high_reach_pct
.endc

.end
