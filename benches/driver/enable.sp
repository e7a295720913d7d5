* Driver enable bench

* set the pad supply, mode and codes
.param io_supply = {vddio_nom*supply}
.param mode_level = {vddio_nom > 2.5 ? vdd : 0}
.param pf_level = {p_code >= 1 ? vdd : 0}
.param ps_level = {p_code >= 2 ? vdd : 0}
.param nf_level = {n_code >= 1 ? vdd : 0}
.param ns_level = {n_code >= 2 ? vdd : 0}

* The first case starts with DOUT high and the second with DOUT low. The control
* script selects the second case with alterparam.
.param case_rise = 0
.param dout_old = {case_rise > 0.5 ? 0 : vdd}
.param dout_new = {vdd - dout_old}

* place the OE edge
.param edge = 100p
.param t_turn = 2n
.param t_stop = {t_turn + 30n}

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

* OE rises together with the DOUT change, from a settled start with OE low
Voe OE 0 pwl(0 0 {t_turn} 0 {t_turn + edge} {vdd})
Vdout DOUT 0 pwl(0 {dout_old} {t_turn} {dout_old} {t_turn + edge} {dout_new})

* load PAD through the pin current sense, resting at VDDIO/2 through 1 kohm
Vpad PAD LOAD 0
Cload LOAD 0 {cload}
Rterm LOAD TERM 1k
Vterm TERM 0 {io_supply/2}

* pass the timeline to the measurements
.csparam t_turn = {t_turn}
.csparam t_stop = {t_stop}
.csparam io_supply = {io_supply}
.csparam core_supply = {vdd}

* Step control as in the edges bench. The default solver stays, because with KLU the
* operating-point pin current moved by 0.5 %.
.options reltol=1e-4 trtol=1

.control
set num_threads=1

* set the thresholds
let pad_40 = 0.4*io_supply
let pad_60 = 0.6*io_supply

* Take the OE-off pin current from the operating point, because over a transient the
* charging current of the 20 pF load at the solver's tolerance hides the leakage.
* Every analysis opens a plot of its own, so figures pass between them as variables.
op
let pin_high_ua = 1e6*abs(i(vpad))
set pin_high = "$&pin_high_ua"

* Case 1: OE rises with a DOUT fall. Take the largest move of PAD toward the old level
* from the OE edge until PAD has moved a tenth of VDDIO the right way, and the furthest
* that any pull-up leg gate leaves VDDIO_Q over the whole case.
tran 100p $&t_stop 0 500p
let gp_01 = (v(xdut.gp0) + v(xdut.gp1) - abs(v(xdut.gp0) - v(xdut.gp1)))/2
let gp_23 = (v(xdut.gp2) + v(xdut.gp3) - abs(v(xdut.gp2) - v(xdut.gp3)))/2
let gp_45 = (v(xdut.gp4) + v(xdut.gp5) - abs(v(xdut.gp4) - v(xdut.gp5)))/2
let gp_03 = (gp_01 + gp_23 - abs(gp_01 - gp_23))/2
let gp_min = (gp_03 + gp_45 - abs(gp_03 - gp_45))/2
meas tran turn_fall_rest find v(pad) at=$&t_turn
meas tran turn_fall_away when v(pad)=$&pad_40 fall=1 from=$&t_turn
meas tran turn_fall_peak max v(pad) from=$&t_turn to=$&turn_fall_away
meas tran gp_lowest min gp_min from=0 to=$&t_stop
let toward_high = turn_fall_peak - turn_fall_rest
let old_up = io_supply - gp_lowest
set toward_high = "$&toward_high"
set old_up = "$&old_up"

* Case 2: OE rises with a DOUT rise, and every pull-down leg gate must stay at VSS.
alterparam case_rise = 1
reset
op
let pin_low_ua = 1e6*abs(i(vpad))
set pin_low = "$&pin_low_ua"
tran 100p $&t_stop 0 500p
let gn_01 = (v(xdut.gn0) + v(xdut.gn1) + abs(v(xdut.gn0) - v(xdut.gn1)))/2
let gn_23 = (v(xdut.gn2) + v(xdut.gn3) + abs(v(xdut.gn2) - v(xdut.gn3)))/2
let gn_45 = (v(xdut.gn4) + v(xdut.gn5) + abs(v(xdut.gn4) - v(xdut.gn5)))/2
let gn_03 = (gn_01 + gn_23 + abs(gn_01 - gn_23))/2
let gn_max = (gn_03 + gn_45 + abs(gn_03 - gn_45))/2
meas tran turn_rise_rest find v(pad) at=$&t_turn
meas tran turn_rise_away when v(pad)=$&pad_60 rise=1 from=$&t_turn
meas tran turn_rise_dip min v(pad) from=$&t_turn to=$&turn_rise_away
meas tran gn_highest max gn_max from=0 to=$&t_stop
let toward_low = turn_rise_rest - turn_rise_dip

* take the worse case of each pair
let pin_high_ua = $pin_high
let pin_low_ua = $pin_low
let toward_high = $toward_high
let old_up_v = $old_up
let old_down_v = gn_highest
let oe_off_ua = (pin_high_ua + pin_low_ua + abs(pin_high_ua - pin_low_ua))/2
let oe_turnaround_pct = 100*(toward_high + toward_low + abs(toward_high - toward_low))/(2*io_supply)
let old_gate_v = (old_up_v + old_down_v + abs(old_up_v - old_down_v))/2

* print the figures
print pin_high_ua pin_low_ua oe_off_ua
print toward_high toward_low oe_turnaround_pct
print old_up_v old_down_v old_gate_v
.endc

.end
