* P detector placement in the 1.8 V mode against the width of stack B

* Run from the worktree root: ngspice -b benches/pvt_detector/study/charge_placement.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* circbyline lower-cases its line, so every path goes through a setcs variable
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp

* Five P detectors with stack B of W 6, 12, 18, 24 and 30 share one phase counter, so its
* gates carry five times the load of the design.
setplot const
let volts = vector(50)*0
let ci = -1
let si = 0
foreach corner tt ss ff sf fs
  let const.ci = const.ci + 1
  setcs fet = $cont/parameters_fet_{$corner}.spice
  circbyline * P placement $corner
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
  circbyline Vclk clk 0 pulse(0 1.8 10n 200p 200p 19.8n 40n)
  circbyline Xph clk mode q1 q0 rst rstb gpa gpb gna gnb cmp vdd vss charge_phases
  circbyline Xld cmp vdd vss charge_clock_load
  circbyline X1 p1 n1 rst rstb gpa gpb gna gnb vdd vss charge_detectors wpb=6
  circbyline X2 p2 n2 rst rstb gpa gpb gna gnb vdd vss charge_detectors wpb=12
  circbyline X3 p3 n3 rst rstb gpa gpb gna gnb vdd vss charge_detectors wpb=18
  circbyline X4 p4 n4 rst rstb gpa gpb gna gnb vdd vss charge_detectors wpb=24
  circbyline X5 p5 n5 rst rstb gpa gpb gna gnb vdd vss charge_detectors wpb=30
  circbyline .ic v(q1)=0 v(q0)=0
  circbyline .end
  option temp=25
  let const.si = 0
  foreach supply 1.8 1.62
    alter vdd dc=$supply
    alter @vclk[pulse] = [ 0 $supply 10n 200p 200p 19.8n 40n ]
    tran 100p 112n
    let wi = 0
    foreach detector 1 2 3 4 5
      meas tran p find v(p$detector) at=110n
      let idx = 10*const.ci + 2*wi + const.si
      let const.volts[idx] = p
      let wi = wi + 1
    end
    destroy all
    let const.si = 1
  end
  remcirc
end

* tt and its gaps to ss and ff in mV, at 1.8 V and at 1.62 V
setplot const
let wi = 0
foreach width 6 12 18 24 30
  let k = 2*wi
  let tt = volts[k]
  let tt_low = volts[k+1]
  let ss = (volts[10+k] - tt)*1e3
  let ff = (volts[20+k] - tt)*1e3
  let sf = (volts[30+k] - tt)*1e3
  let fs = (volts[40+k] - tt)*1e3
  echo "placement wpb=$width tt_1v8=$&tt tt_1v62=$&tt_low ss=$&ss ff=$&ff sf=$&sf fs=$&fs"
  let wi = wi + 1
end
.endc
.end
