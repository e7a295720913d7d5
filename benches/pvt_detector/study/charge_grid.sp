* Detector capacitor voltage over the CI grid

* Run from the worktree root: ngspice -b benches/pvt_detector/study/charge_grid.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* Load the combined models section by section, one circuit per process. circbyline
* lower-cases its line, so every path goes through a setcs variable.
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp

* assumed low end of the comparator input range
let floor = 1.0

* extremes by mode (1.8 V, 3.3 V): P low and high, N low and high
setplot const
let range = vector(8)*0
let range[0] = 10
let range[2] = 10
let range[4] = 10
let range[6] = 10
let outside = 0

foreach corner tt ss ff sf fs
  setcs fet = $cont/parameters_fet_{$corner}.spice
  circbyline * charging side $corner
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
  circbyline Xdt cap_p cap_n rst rstb gpa gpb gna gnb vdd vss charge_detectors
  circbyline .ic v(q1)=0 v(q0)=0
  circbyline .end

  * Loop with option temp and alter, never reset, which would restore the first temperature.
  foreach nominal 1.8 3.3
    foreach tdeg 0 25 50 75 100
      foreach scale 0.9 1 1.1
        option temp=$tdeg
        let level = $nominal*$scale
        alter vdd dc=$&level
        if $nominal gt 2.5
          alter vmode dc=$&level
        else
          alter vmode dc=0
        end
        alter @vclk[pulse] = [ 0 $&level 10n 200p 200p 19.8n 40n ]
        tran 100p 112n
        meas tran p find v(cap_p) at=110n
        meas tran n find v(cap_n) at=110n
        let flag_p = p lt const.floor
        let flag_n = n lt const.floor
        echo "point corner=$corner mode=$nominal temp=$tdeg supply=$&level cap_p=$&p cap_n=$&n p_below=$&flag_p n_below=$&flag_n"
        let m = 4*($nominal gt 2.5)
        let low = const.range[m]
        let const.range[m] = (low + p - abs(low - p))/2
        let m = m + 1
        let high = const.range[m]
        let const.range[m] = (high + p + abs(high - p))/2
        let m = m + 1
        let low = const.range[m]
        let const.range[m] = (low + n - abs(low - n))/2
        let m = m + 1
        let high = const.range[m]
        let const.range[m] = (high + n + abs(high - n))/2
        let const.outside = const.outside + flag_p + flag_n
        destroy all
      end
    end
  end
  remcirc
end

setplot const
let p_low = range[0]
let p_high = range[1]
let n_low = range[2]
let n_high = range[3]
echo "range mode=1.8 cap_p_low=$&p_low cap_p_high=$&p_high cap_n_low=$&n_low cap_n_high=$&n_high"
let p_low = range[4]
let p_high = range[5]
let n_low = range[6]
let n_high = range[7]
echo "range mode=3.3 cap_p_low=$&p_low cap_p_high=$&p_high cap_n_low=$&n_low cap_n_high=$&n_high"
echo "below_floor points=$&outside of 300"
.endc
.end
