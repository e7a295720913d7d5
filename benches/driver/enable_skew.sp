* Driver OE-to-DOUT skew search

* set the pad supply, mode and codes
.param io_supply = {vddio_nom*supply}
.param mode_level = {vddio_nom > 2.5 ? vdd : 0}
.param pf_level = {p_code >= 1 ? vdd : 0}
.param ps_level = {p_code >= 2 ? vdd : 0}
.param nf_level = {n_code >= 1 ? vdd : 0}
.param ns_level = {n_code >= 2 ? vdd : 0}

* Bound the search. DOUT changes lag after the OE rise, and a trial fails once a leg gate
* of the old level leaves its off rail by more than 0.5 V, the threshold of the gap rows.
* The upper bound must fail, and 3 ns still held the rise case at the slow corners of the
* 1.8 V mode (2.74 ns at ss). Eight halvings of 6 ns leave 23 ps.
.param lag_max = 6n
.param search_steps = 8
.param gate_limit = 0.5

* The search alters case_rise (0 for a DOUT fall, 1 for a DOUT rise) and lag. The tail
* covers the DOUT path to the leg gates at the slowest corner.
.param case_rise = 0
.param lag = 0
.param edge = 100p
.param t_turn = 2n
.param tail = 10n
.param dout_old = {case_rise > 0.5 ? 0 : vdd}
.param dout_new = {vdd - dout_old}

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

* OE rises, and DOUT changes lag later, from a settled start with OE low
Voe OE 0 pwl(0 0 {t_turn} 0 {t_turn + edge} {vdd})
Vdout DOUT 0 pwl(0 {dout_old} {t_turn + lag} {dout_old} {t_turn + lag + edge} {dout_new})

* load PAD through 1 kohm to VDDIO/2, as in the enable bench
Cload PAD 0 {cload}
Rterm PAD TERM 1k
Vterm TERM 0 {io_supply/2}

.csparam lag_max = {lag_max}
.csparam search_steps = {search_steps}
.csparam gate_limit = {gate_limit}
.csparam io_supply = {io_supply}
.csparam t_turn = {t_turn}
.csparam tail = {tail}

* Save the leg gates only and skip the operating-point listing, because every trial
* keeps its plot until the run ends.
.options reltol=1e-4 trtol=1 noinit
.save v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4) v(xdut.gp5)
+ v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4) v(xdut.gn5)

.control
set num_threads=1

* Keep the search state in shell variables, because every tran makes a new current plot.
set trial = 0
foreach rising 0 1
  set held = 0
  set leaked = $&lag_max
  set passed_once = 0
  set step = 0
  while $step <= search_steps

    * try the upper bound first, then halve the interval
    if $step = 0
      set lag = $leaked
    else
      let middle = ($held + $leaked)/2
      set lag = "$&middle"
    end
    alterparam case_rise = $rising
    alterparam lag = $lag
    reset
    let t_end = t_turn + $lag + tail
    set t_end = "$&t_end"
    tran 100p $t_end 0 500p

    * measure how far the old level's leg gates leave their off rail
    if $rising = 0
      let gp_01 = (v(xdut.gp0) + v(xdut.gp1) - abs(v(xdut.gp0) - v(xdut.gp1)))/2
      let gp_23 = (v(xdut.gp2) + v(xdut.gp3) - abs(v(xdut.gp2) - v(xdut.gp3)))/2
      let gp_45 = (v(xdut.gp4) + v(xdut.gp5) - abs(v(xdut.gp4) - v(xdut.gp5)))/2
      let gp_03 = (gp_01 + gp_23 - abs(gp_01 - gp_23))/2
      let away = io_supply - (gp_03 + gp_45 - abs(gp_03 - gp_45))/2
    else
      let gn_01 = (v(xdut.gn0) + v(xdut.gn1) + abs(v(xdut.gn0) - v(xdut.gn1)))/2
      let gn_23 = (v(xdut.gn2) + v(xdut.gn3) + abs(v(xdut.gn2) - v(xdut.gn3)))/2
      let gn_45 = (v(xdut.gn4) + v(xdut.gn5) + abs(v(xdut.gn4) - v(xdut.gn5)))/2
      let gn_03 = (gn_01 + gn_23 + abs(gn_01 - gn_23))/2
      let away = (gn_03 + gn_45 + abs(gn_03 - gn_45))/2
    end
    let away_v = vecmax(away)
    let last_time = time[length(time) - 1]

    * A missing gate net leaves away_v undefined, and every comparison with it false.
    set measured = 0
    if away_v > -1e3
      set measured = 1
    end
    if $measured = 0
      echo "skew search failed: the leg gate voltages could not be read"
      quit 1
    end
    echo "trial $trial: case_rise $rising, lag $lag s, old leg gates $&away_v V from their off rail"

    * refuse a trial that stopped early and an upper bound that holds
    if last_time < $t_end - 1e-12
      echo "skew search failed: the trial stopped at $&last_time s"
      quit 1
    end
    if $step = 0
      if away_v <= gate_limit
        echo "skew search failed: a DOUT change $lag s late still keeps the old leg gates off"
        quit 1
      end
    end

    * keep the half that holds the largest lag with the old leg gates off
    if away_v <= gate_limit
      set held = $lag
      set passed_once = 1
    else
      set leaked = $lag
    end

    let next_step = $step + 1
    set step = "$&next_step"
    let next_trial = $trial + 1
    set trial = "$&next_trial"
  end

  * A search in which every lag leaked has not shown that the simultaneous change holds.
  if $passed_once = 0
    echo "skew search failed: the old leg gates leave their off rail at every lag tried"
    quit 1
  end
  let skew_ps = $held*1e12
  if $rising = 0
    set skew_fall = "$&skew_ps"
  else
    set skew_rise = "$&skew_ps"
  end
end

* print the largest DOUT lag after OE that keeps the old level's legs off
let skew_fall_ps = $skew_fall
let skew_rise_ps = $skew_rise
let skew_ps = (skew_fall_ps + skew_rise_ps - abs(skew_fall_ps - skew_rise_ps))/2
print skew_fall_ps skew_rise_ps skew_ps
.endc

.end
