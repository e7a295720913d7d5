* Detector capacitor voltage at the process and capacitor corners

* Run from the worktree root: ngspice -b benches/pvt_detector/study/charge_corners.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* Load the combined models section by section, so that every circuit picks its own process
* and MIM corner. circbyline lower-cases its line, so every path goes through a setcs variable.
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp

* results by process (tt ss ff sf fs), MIM corner (nom low high) and point (1.8, 1.62, 3.3,
* 2.97 V), at 12*process + 4*MIM + point
setplot const
let vp = vector(60)*0
let vn = vector(60)*0
let slope_p = vector(2)*0
let slope_n = vector(2)*0
let ci = -1
let mi = -1
let pi = 0
let si = 0
foreach corner tt ss ff sf fs
  let const.ci = const.ci + 1
  let const.mi = -1
  foreach cap nom low high
    let const.mi = const.mi + 1
    setcs fet = $cont/parameters_fet_{$corner}.spice
    setcs mim = $cont/parameters_cap_{$cap}.spice
    circbyline * charging side $corner $cap
    circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
    circbyline .include $fet
    circbyline .include $cont/parameters_res_nom.spice
    circbyline .include $mim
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
    option temp=25

    * start in reset 1, window from the second to the third CLK rise, read at the CLK fall
    * in the hold phase, where the comparators fire
    let const.pi = 0
    foreach supply 1.8 1.62 3.3 2.97
      alter vdd dc=$supply
      if $supply gt 2.5
        alter vmode dc=$supply
      else
        alter vmode dc=0
      end
      alter @vclk[pulse] = [ 0 $supply 10n 200p 200p 19.8n 40n ]
      tran 100p 112n
      meas tran p find v(cap_p) at=110n
      meas tran n find v(cap_n) at=110n
      echo "point corner=$corner cap=$cap supply=$supply cap_p=$&p cap_n=$&n"
      let idx = 12*const.ci + 4*const.mi + const.pi
      let const.vp[idx] = p
      let const.vn[idx] = n
      let const.pi = const.pi + 1
      destroy all
    end

    * capacitor voltage against the CLK period at tt, nominal supply
    if const.ci eq 0
      if const.mi eq 0
        let const.si = 0
        foreach supply 1.8 3.3
          alter vdd dc=$supply
          if $supply gt 2.5
            alter vmode dc=$supply
          else
            alter vmode dc=0
          end
          foreach period 38 42
            let high = ($period/2 - 0.2)*1e-9
            let per = $period*1e-9
            let t_read = 10n + 2.5*per
            let t_end = t_read + 2n
            alter @vclk[pulse] = [ 0 $supply 10n 200p 200p $&high $&per ]
            tran 100p $&t_end
            meas tran p find v(cap_p) at=$&t_read
            meas tran n find v(cap_n) at=$&t_read
            echo "period corner=tt supply=$supply period_ns=$period cap_p=$&p cap_n=$&n"
            let idx = const.si
            if $period = 38
              let const.slope_p[idx] = -p
              let const.slope_n[idx] = -n
            else
              let const.slope_p[idx] = (const.slope_p[idx] + p)/4n
              let const.slope_n[idx] = (const.slope_n[idx] + n)/4n
            end
            destroy all
          end
          let const.si = const.si + 1
        end
      end
    end
    remcirc
  end
end

* gaps to tt at 25 C in mV, with the references halfway to the nearer corner on each side
setplot const
foreach pi 0 1 2 3
  let k = $pi
  let tt = vp[k]
  let ss = (vp[12+k]-tt)*1e3
  let ff = (vp[24+k]-tt)*1e3
  let sf = (vp[36+k]-tt)*1e3
  let fs = (vp[48+k]-tt)*1e3
  let low = (vp[4+k]-tt)*1e3
  let high = (vp[8+k]-tt)*1e3
  echo "gap_p point=$pi tt=$&tt ss=$&ss ff=$&ff sf=$&sf fs=$&fs cap_low=$&low cap_high=$&high"
  let tt = vn[k]
  let ss = (vn[12+k]-tt)*1e3
  let ff = (vn[24+k]-tt)*1e3
  let sf = (vn[36+k]-tt)*1e3
  let fs = (vn[48+k]-tt)*1e3
  let low = (vn[4+k]-tt)*1e3
  let high = (vn[8+k]-tt)*1e3
  echo "gap_n point=$pi tt=$&tt ss=$&ss ff=$&ff sf=$&sf fs=$&fs cap_low=$&low cap_high=$&high"
end

* Slow CLK (longer window) moves P up and N down, toward the fast reference. The
* tolerance is the change of period, in per cent, that takes tt onto a reference. The
* codes are read against references placed at the nominal MIM corner.
let si = 0
foreach pi 0 2
  let k = $pi
  let tt_p = vp[k]
  let tt_n = vn[k]
  let p_fast = (vp[24+k] + vp[48+k] - abs(vp[24+k] - vp[48+k]))/2
  let p_slow = (vp[12+k] + vp[36+k] + abs(vp[12+k] - vp[36+k]))/2
  let n_fast = (vn[24+k] + vn[36+k] + abs(vn[24+k] - vn[36+k]))/2
  let n_slow = (vn[12+k] + vn[48+k] - abs(vn[12+k] - vn[48+k]))/2
  let p_ref_fast = (tt_p + p_fast)/2
  let p_ref_slow = (tt_p + p_slow)/2
  let n_ref_fast = (tt_n + n_fast)/2
  let n_ref_slow = (tt_n + n_slow)/2
  let p_slope = slope_p[si]*1e-9
  let n_slope = slope_n[si]*1e-9
  let p_clk_slow = (p_ref_fast - tt_p)/slope_p[si]/40n*100
  let p_clk_fast = (tt_p - p_ref_slow)/slope_p[si]/40n*100
  let n_clk_slow = (n_ref_fast - tt_n)/slope_n[si]/40n*100
  let n_clk_fast = (tt_n - n_ref_slow)/slope_n[si]/40n*100
  echo "refs_p point=$pi ref_slow=$&p_ref_slow ref_fast=$&p_ref_fast volt_per_ns=$&p_slope clk_slow_pct=$&p_clk_slow clk_fast_pct=$&p_clk_fast"
  echo "refs_n point=$pi ref_slow=$&n_ref_slow ref_fast=$&n_ref_fast volt_per_ns=$&n_slope clk_slow_pct=$&n_clk_slow clk_fast_pct=$&n_clk_fast"
  let ci = 0
  foreach corner tt ss ff sf fs
    let mi = 0
    foreach cap nom low high
      let idx = 12*ci + 4*mi + k
      let p = vp[idx]
      let n = vn[idx]
      let p_code = (p gt p_ref_slow) + (p gt p_ref_fast)
      let n_code = (n lt n_ref_slow) + (n lt n_ref_fast)
      echo "code point=$pi corner=$corner cap=$cap cap_p=$&p p_code=$&p_code cap_n=$&n n_code=$&n_code"
      let mi = mi + 1
    end
    let ci = ci + 1
  end
  let si = si + 1
end
.endc
.end
