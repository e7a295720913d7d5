* Detector capacitor voltage over 30 mismatch samples

* Run from the worktree root: ngspice -b benches/pvt_detector/study/charge_mismatch.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* Fix the seed before the circuit is read, because the kit draws every device's AGAUSS
* offset while it expands the subcircuits.
set rndseed=24

* tt with mismatch, as the kit's tt_mm section sets it. circbyline lower-cases its line, so
* every path goes through a setcs variable.
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp
circbyline * charging side with mismatch
circbyline .param mc_mm_switch=1 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
circbyline .include $cont/parameters_fet_tt.spice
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

* one pair of detectors and its own phase counter per sample, so that the gates carry the
* load of one detector pair
foreach sample 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  circbyline Xph$sample clk mode q1_$sample q0_$sample rst$sample rstb$sample gpa$sample gpb$sample gna$sample gnb$sample cmp$sample vdd vss charge_phases
  circbyline Xld$sample cmp$sample vdd vss charge_clock_load
  circbyline Xs$sample p$sample n$sample rst$sample rstb$sample gpa$sample gpb$sample gna$sample gnb$sample vdd vss charge_detectors
  circbyline .ic v(q1_$sample)=0 v(q0_$sample)=0
end
circbyline .end
option temp=25

setplot const
let cp = vector(30)*0
let cn = vector(30)*0
foreach supply 1.8 3.3
  alter vdd dc=$supply
  if $supply gt 2.5
    alter vmode dc=$supply
  else
    alter vmode dc=0
  end
  alter @vclk[pulse] = [ 0 $supply 10n 200p 200p 19.8n 40n ]
  tran 100p 112n
  let idx = 0
  foreach sample 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    meas tran p find v(p$sample) at=110n
    meas tran n find v(n$sample) at=110n
    echo "sample supply=$supply index=$sample cap_p=$&p cap_n=$&n"
    let const.cp[idx] = p
    let const.cn[idx] = n
    let idx = idx + 1
  end
  setplot const
  let mean_p = mean(cp)
  let mean_n = mean(cn)
  let sigma_p = sqrt(mean((cp - mean_p)^2)*30/29)*1e3
  let sigma_n = sqrt(mean((cn - mean_n)^2)*30/29)*1e3
  let span_p = (vecmax(cp) - vecmin(cp))*1e3
  let span_n = (vecmax(cn) - vecmin(cn))*1e3
  echo "spread supply=$supply mean_p=$&mean_p sigma_p_mv=$&sigma_p span_p_mv=$&span_p mean_n=$&mean_n sigma_n_mv=$&sigma_n span_n_mv=$&span_n"
  destroy all
end
.endc
.end
