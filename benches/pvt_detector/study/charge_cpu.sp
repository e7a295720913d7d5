* Charging side and phase counter, 20 periods for the CPU figure

* Run from the worktree root, alone on one core:
* taskset -c 6 /usr/bin/time -f "cpu %U s user %S s sys" ngspice -b benches/pvt_detector/study/charge_cpu.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* circbyline lower-cases its line, so every path goes through a setcs variable
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp
circbyline * charging side, 20 periods
circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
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
circbyline Xph clk mode q1 q0 rst rstb gpa gpb gna gnb cmp vdd vss charge_phases
circbyline Xld cmp vdd vss charge_clock_load
circbyline Xdt cap_p cap_n rst rstb gpa gpb gna gnb vdd vss charge_detectors
circbyline .ic v(q1)=0 v(q0)=0
circbyline .options klu
circbyline .end
option temp=25

* The codes bench's largest step (20 ns) first, then 1 ns. The analysis time that rusage
* prints is counted from the start of the run, so the second figure includes the first.
foreach maxstep 20n 1n
  tran 200p 810n 0 $maxstep

  * the five measurements read at each CLK fall in a hold phase
  foreach read 110n 270n 430n 590n 750n
    meas tran p find v(cap_p) at=$read
    meas tran n find v(cap_n) at=$read
    echo "read maxstep=$maxstep at=$read cap_p=$&p cap_n=$&n"
  end
  rusage totiter traniter tranpoints time
  destroy all
end
.endc
.end
