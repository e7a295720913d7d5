* Driver edges bench

* set the pad supply, mode and codes
.param io_supply = {vddio_nom*supply}
.param mode_level = {vddio_nom > 2.5 ? vdd : 0}
.param pf_level = {p_code >= 1 ? vdd : 0}
.param ps_level = {p_code >= 2 ? vdd : 0}
.param nf_level = {n_code >= 1 ? vdd : 0}
.param ns_level = {n_code >= 2 ? vdd : 0}

* place the edges
.param edge = 100p
.param bit_slow = 20n
.param bit_fast = 2.5n
.param pattern_bits = 23
.param t_rise = {1/(clk_mhz*1e6)}
.param t_fall = {t_rise + bit_slow}
.param t_pattern = {t_fall + bit_slow}
.param t_stop = {t_pattern + pattern_bits*bit_fast + 20n}

Xdut DOUT OE MODE PCODE1 PCODE0 NCODE1 NCODE0 PAD VDD VSS VDDIO_Q VDDIO VSSIO driver

* drive the supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vddio_q VDDIO_Q 0 {io_supply}
Vddio VDDIO 0 {io_supply}
Vssio VSSIO 0 0

* drive the static inputs and OE
Vmode MODE 0 {mode_level}
Vpcode1 PCODE1 0 {pf_level}
Vpcode0 PCODE0 0 {ps_level}
Vncode1 NCODE1 0 {nf_level}
Vncode0 NCODE0 0 {ns_level}
Voe OE 0 {vdd}

* drive DOUT: one rise and one fall at 50 Mb/s, then 00000100000111110111110 at 400 Mb/s
Vdout DOUT 0 pwl(0 0
+ {t_rise} 0 {t_rise + edge} {vdd}
+ {t_fall} {vdd} {t_fall + edge} 0
+ {t_pattern + 5*bit_fast} 0 {t_pattern + 5*bit_fast + edge} {vdd}
+ {t_pattern + 6*bit_fast} {vdd} {t_pattern + 6*bit_fast + edge} 0
+ {t_pattern + 11*bit_fast} 0 {t_pattern + 11*bit_fast + edge} {vdd}
+ {t_pattern + 16*bit_fast} {vdd} {t_pattern + 16*bit_fast + edge} 0
+ {t_pattern + 17*bit_fast} 0 {t_pattern + 17*bit_fast + edge} {vdd}
+ {t_pattern + 22*bit_fast} {vdd} {t_pattern + 22*bit_fast + edge} 0)

* load PAD through the pin current sense
Vpad PAD LOAD 0
Cload LOAD 0 {cload}

* pass the timeline to the measurements
.csparam t_rise = {t_rise}
.csparam t_fall = {t_fall}
.csparam t_pattern = {t_pattern}
.csparam t_stop = {t_stop}
.csparam bit_fast = {bit_fast}
.csparam edge = {edge}
.csparam io_supply = {io_supply}
.csparam core_supply = {vdd}
.csparam cload = {cload}

* Tighten the step control rather than cap the step, which would triple the run time.
* With the default tolerances the clipped crowbar charge and the gaps drift well away
* from a run with 5 ps steps.
.options reltol=1e-4 trtol=1
* The default solver stays, because with KLU a clipped crowbar charge moved by 1.8 %.

.control
set num_threads=1
tran 100p $&t_stop 0 500p

* set the thresholds
let pad_20 = 0.2*io_supply
let pad_50 = 0.5*io_supply
let pad_80 = 0.8*io_supply
let gate_low = 0.5
let gate_high = io_supply - 0.5
let dout_50 = 0.5*core_supply

* measure the 50 Mb/s slew
meas tran pad_rise_20 when v(pad)=$&pad_20 rise=1 from=$&t_rise
meas tran pad_rise_80 when v(pad)=$&pad_80 rise=1 from=$&t_rise
meas tran pad_fall_80 when v(pad)=$&pad_80 fall=1 from=$&t_fall
meas tran pad_fall_20 when v(pad)=$&pad_20 fall=1 from=$&t_fall
let slew_rise_vns = 0.6*io_supply/((pad_rise_80 - pad_rise_20)*1e9)
let slew_fall_vns = 0.6*io_supply/((pad_fall_20 - pad_fall_80)*1e9)

* integrate the current out through VSSIO on the rise and in from VDDIO on the fall
let crowbar_out = i(vssio)
let crowbar_in = -i(vddio)
let crowbar_out_clip = (crowbar_out + abs(crowbar_out))/2
let crowbar_in_clip = (crowbar_in + abs(crowbar_in))/2
let rise_end = pad_rise_80 + 5n
let fall_end = pad_fall_20 + 5n
meas tran charge_rise integ crowbar_out_clip from=$&t_rise to=$&rise_end
meas tran charge_rise_signed integ crowbar_out from=$&t_rise to=$&rise_end
meas tran charge_fall integ crowbar_in_clip from=$&t_fall to=$&fall_end
meas tran charge_fall_signed integ crowbar_in from=$&t_fall to=$&fall_end
let crowbar_rise_pct = 100*charge_rise/(cload*io_supply)
let crowbar_rise_signed_pct = 100*charge_rise_signed/(cload*io_supply)
let crowbar_fall_pct = 100*charge_fall/(cload*io_supply)
let crowbar_fall_signed_pct = 100*charge_fall_signed/(cload*io_supply)

* Reduce the leg gates to the highest pull-down gate and the lowest pull-up gate.
* A disabled leg sits at its off rail, so it never decides either crossing.
let gn_01 = (v(xdut.gn0) + v(xdut.gn1) + abs(v(xdut.gn0) - v(xdut.gn1)))/2
let gn_23 = (v(xdut.gn2) + v(xdut.gn3) + abs(v(xdut.gn2) - v(xdut.gn3)))/2
let gn_45 = (v(xdut.gn4) + v(xdut.gn5) + abs(v(xdut.gn4) - v(xdut.gn5)))/2
let gn_03 = (gn_01 + gn_23 + abs(gn_01 - gn_23))/2
let gn_max = (gn_03 + gn_45 + abs(gn_03 - gn_45))/2
let gp_01 = (v(xdut.gp0) + v(xdut.gp1) - abs(v(xdut.gp0) - v(xdut.gp1)))/2
let gp_23 = (v(xdut.gp2) + v(xdut.gp3) - abs(v(xdut.gp2) - v(xdut.gp3)))/2
let gp_45 = (v(xdut.gp4) + v(xdut.gp5) - abs(v(xdut.gp4) - v(xdut.gp5)))/2
let gp_03 = (gp_01 + gp_23 - abs(gp_01 - gp_23))/2
let gp_min = (gp_03 + gp_45 - abs(gp_03 - gp_45))/2

* measure the break-before-make gaps
meas tran gn_off_rise when gn_max=$&gate_low fall=1 from=$&t_rise
meas tran gp_on_rise when gp_min=$&gate_high fall=1 from=$&t_rise
meas tran gp_off_fall when gp_min=$&gate_high rise=1 from=$&t_fall
meas tran gn_on_fall when gn_max=$&gate_low rise=1 from=$&t_fall
let gap_rise_ps = (gp_on_rise - gn_off_rise)*1e12
let gap_fall_ps = (gn_on_fall - gp_off_fall)*1e12

* Shift the bit centres by the mean DOUT-to-PAD delay of the 50 Mb/s edges, because
* the delay can exceed a 400 Mb/s bit.
meas tran dout_rise when v(dout)=$&dout_50 rise=1 from=$&t_rise
meas tran dout_fall when v(dout)=$&dout_50 fall=1 from=$&t_fall
meas tran pad_rise_50 when v(pad)=$&pad_50 rise=1 from=$&t_rise
meas tran pad_fall_50 when v(pad)=$&pad_50 fall=1 from=$&t_fall
let delay = (pad_rise_50 - dout_rise + pad_fall_50 - dout_fall)/2
let delay_rise_ns = (pad_rise_50 - dout_rise)*1e9
let delay_fall_ns = (pad_fall_50 - dout_fall)*1e9
let delay_skew_ns = abs(delay_rise_ns - delay_fall_ns)

* sample PAD at every bit centre of the pattern
compose pattern values 0 0 0 0 0 1 0 0 0 0 0 1 1 1 1 1 0 1 1 1 1 1 0
let high_min = 1e3
let low_max = -1e3
let bit = 0
while bit < length(pattern)
  let centre = t_pattern + (bit + 0.5)*bit_fast + edge/2 + delay
  meas tran pad_bit$&bit find v(pad) at=$&centre
  let level = pad_bit$&bit
  if pattern[bit] > 0.5
    if level < high_min
      let high_min = level
    end
  else
    if level > low_max
      let low_max = level
    end
  end
  let bit = bit + 1
end
let eye_pct = 100*(high_min - low_max)/io_supply

* print the figures
print delay high_min low_max
print delay_rise_ns delay_fall_ns delay_skew_ns
print slew_rise_vns slew_fall_vns
print crowbar_rise_pct crowbar_fall_pct crowbar_rise_signed_pct crowbar_fall_signed_pct
print gap_rise_ps gap_fall_ps
print eye_pct
.endc

.end
