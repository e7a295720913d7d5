* Detector reset residue and static current in each phase

* Run from the worktree root: ngspice -b benches/pvt_detector/study/charge_reset.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* circbyline lower-cases its line, so every path goes through a setcs variable
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp

* Residue: start in the hold phase with both capacitors at the far rail, as after CLK stopped
* in a window, and read them at the end of reset 1 and of reset 2. The high MIM corner and
* the lowest supply are the slowest case for the reset switches.
setplot const
let worst = 0
foreach corner ss sf fs
  setcs fet = $cont/parameters_fet_{$corner}.spice
  circbyline * reset residue $corner
  circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
  circbyline .include $fet
  circbyline .include $cont/parameters_res_nom.spice
  circbyline .include $cont/parameters_cap_high.spice
  circbyline .include $cont/models_global.spice
  circbyline .include $cont/models_fet.spice
  circbyline .include $cont/models_capacitors.spice
  circbyline .include $cells
  circbyline Vdd vdd 0 1.62
  circbyline Vss vss 0 0
  circbyline Vmode mode 0 0
  circbyline Vclk clk 0 pulse(0 1.62 10n 200p 200p 19.8n 40n)
  circbyline Xph clk mode q1 q0 rst rstb gpa gpb gna gnb cmp vdd vss charge_phases
  circbyline Xld cmp vdd vss charge_clock_load
  circbyline Xdt cap_p cap_n rst rstb gpa gpb gna gnb vdd vss charge_detectors
  circbyline .ic v(q1)=1.62 v(q0)=0 v(cap_p)=1.62 v(cap_n)=0
  circbyline .end
  foreach tdeg 0 100
    option temp=$tdeg
    tran 100p 92n
    meas tran p1 find v(cap_p) at=50n
    meas tran n1 find v(cap_n) at=50n
    meas tran p2 find v(cap_p) at=89n
    meas tran n2 find v(cap_n) at=89n
    let res_p1 = abs(p1)*1e3
    let res_n1 = abs(1.62 - n1)*1e3
    let res_p2 = abs(p2)*1e3
    let res_n2 = abs(1.62 - n2)*1e3
    echo "residue corner=$corner temp=$tdeg supply=1.62 one_period: p_mv=$&res_p1 n_mv=$&res_n1 two_periods: p_mv=$&res_p2 n_mv=$&res_n2"
    let larger = (res_p1 + res_n1 + abs(res_p1 - res_n1))/2
    let const.worst = (const.worst + larger + abs(const.worst - larger))/2
    destroy all
  end
  remcirc
end
setplot const
echo "residue worst one_period_mv=$&worst limit_mv=1"

* Static current: CLK stops low for 2 us in each phase in turn, and the supply current is
* averaged over the last 0.5 us of each stop.
let hot = 0
foreach corner tt ff
  setcs fet = $cont/parameters_fet_{$corner}.spice
  circbyline * static current $corner
  circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
  circbyline .include $fet
  circbyline .include $cont/parameters_res_nom.spice
  circbyline .include $cont/parameters_cap_nom.spice
  circbyline .include $cont/models_global.spice
  circbyline .include $cont/models_fet.spice
  circbyline .include $cont/models_capacitors.spice
  circbyline .include $cells
  circbyline Vdd vdd 0 1.8
  circbyline Vss vss 0 0
  circbyline Vmode mode 0 0
  circbyline Vclk clk 0 pulse(0 1.8 10n 1n 1n 20n 2u)
  circbyline Xph clk mode q1 q0 rst rstb gpa gpb gna gnb cmp vdd vss charge_phases
  circbyline Xld cmp vdd vss charge_clock_load
  circbyline Xdt cap_p cap_n rst rstb gpa gpb gna gnb vdd vss charge_detectors
  circbyline .ic v(q1)=1.8 v(q0)=0
  circbyline .end
  if const.hot eq 0
    option temp=25
    set scale = 1
  else
    option temp=100
    set scale = 1.1
  end
  foreach nominal 1.8 3.3
    let level = $nominal*$scale
    alter vdd dc=$&level
    if $nominal gt 2.5
      alter vmode dc=$&level
    else
      alter vmode dc=0
    end
    alter @vclk[pulse] = [ 0 $&level 10n 1n 1n 20n 2u ]
    tran 1n 8.01u
    meas tran i_reset1 avg i(vdd) from=1.5u to=2u
    meas tran i_reset2 avg i(vdd) from=3.5u to=4u
    meas tran i_window avg i(vdd) from=5.5u to=6u
    meas tran i_hold avg i(vdd) from=7.5u to=8u
    let na_reset1 = -i_reset1*1e9
    let na_reset2 = -i_reset2*1e9
    let na_window = -i_window*1e9
    let na_hold = -i_hold*1e9
    echo "static corner=$corner supply=$&level reset1_na=$&na_reset1 reset2_na=$&na_reset2 window_na=$&na_window hold_na=$&na_hold"
    destroy all
  end
  let const.hot = 1
  destroy all
  remcirc
end
.endc
.end
