* Phase counter delays after each CLK edge at the slow corners

* Run from the worktree root: ngspice -b benches/pvt_detector/study/charge_timing.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* circbyline lower-cases its line, so every path goes through a setcs variable
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp

setplot const
let worst = 0

foreach corner ss sf fs
  setcs fet = $cont/parameters_fet_{$corner}.spice
  circbyline * phase delays $corner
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
  circbyline .ic v(q1)=0 v(q0)=0
  circbyline .end

  * CLK rises at 10, 50, 90 and 130 ns and falls at 110 ns in the hold phase
  foreach tdeg 0 100
    option temp=$tdeg
    tran 20p 172n
    let mid = 0.81
    meas tran t_open when v(clk)=mid rise=2
    meas tran t_close when v(clk)=mid rise=3
    meas tran t_fire when v(clk)=mid fall=3
    meas tran t_clear when v(clk)=mid rise=4

    * window opens: stacks on, resets released
    meas tran gpa_on when v(gpa)=mid fall=1
    meas tran gpb_on when v(gpb)=mid fall=1
    meas tran gna_on when v(gna)=mid rise=1
    meas tran gnb_on when v(gnb)=mid rise=1
    meas tran rst_off when v(rst)=mid fall=1
    meas tran rstb_off when v(rstb)=mid rise=1

    * window closes
    meas tran gpa_off when v(gpa)=mid rise=1
    meas tran gpb_off when v(gpb)=mid rise=1
    meas tran gna_off when v(gna)=mid fall=1
    meas tran gnb_off when v(gnb)=mid fall=1

    * comparators fire and precharge, resets return
    meas tran cmp_on when v(cmp)=mid rise=1
    meas tran cmp_off when v(cmp)=mid fall=1
    meas tran rst_on when v(rst)=mid rise=1
    meas tran rstb_on when v(rstb)=mid fall=1

    let d_gpa_on = (gpa_on - t_open)*1e9
    let d_gpb_on = (gpb_on - t_open)*1e9
    let d_gna_on = (gna_on - t_open)*1e9
    let d_gnb_on = (gnb_on - t_open)*1e9
    let d_rst_off = (rst_off - t_open)*1e9
    let d_rstb_off = (rstb_off - t_open)*1e9
    let d_gpa_off = (gpa_off - t_close)*1e9
    let d_gpb_off = (gpb_off - t_close)*1e9
    let d_gna_off = (gna_off - t_close)*1e9
    let d_gnb_off = (gnb_off - t_close)*1e9
    let d_cmp_on = (cmp_on - t_fire)*1e9
    let d_cmp_off = (cmp_off - t_clear)*1e9
    let d_rst_on = (rst_on - t_clear)*1e9
    let d_rstb_on = (rstb_on - t_clear)*1e9
    let w_p = (gpa_off - gpa_on)*1e9
    let w_n = (gna_off - gna_on)*1e9
    echo "delay corner=$corner temp=$tdeg supply=1.62 open: gpa=$&d_gpa_on gpb=$&d_gpb_on gna=$&d_gna_on gnb=$&d_gnb_on rst=$&d_rst_off rstb=$&d_rstb_off"
    echo "delay corner=$corner temp=$tdeg supply=1.62 close: gpa=$&d_gpa_off gpb=$&d_gpb_off gna=$&d_gna_off gnb=$&d_gnb_off"
    echo "delay corner=$corner temp=$tdeg supply=1.62 compare: fire=$&d_cmp_on precharge=$&d_cmp_off reset: rst=$&d_rst_on rstb=$&d_rstb_on"
    * capacitors and the inner node next to each switch at the end of the next reset 1
    meas tran i_pa find v(xdt.xpa.i1) at=170n
    meas tran i_pb find v(xdt.xpb.i1) at=170n
    meas tran i_na find v(xdt.xna.i1) at=170n
    meas tran i_nb find v(xdt.xnb.i1) at=170n
    meas tran c_p find v(cap_p) at=170n
    meas tran c_n find v(cap_n) at=170n
    let r_pa = (1.62 - i_pa)*1e3
    let r_pb = (1.62 - i_pb)*1e3
    let r_na = i_na*1e3
    let r_nb = i_nb*1e3
    let r_p = c_p*1e3
    let r_n = (1.62 - c_n)*1e3
    echo "residue corner=$corner temp=$tdeg supply=1.62 cap_p_mv=$&r_p cap_n_mv=$&r_n inner_pa_mv=$&r_pa inner_pb_mv=$&r_pb inner_na_mv=$&r_na inner_nb_mv=$&r_nb"
    echo "window corner=$corner temp=$tdeg supply=1.62 p_ns=$&w_p n_ns=$&w_n"
    let delays = vector(14)*0
    let delays[0] = d_gpa_on
    let delays[1] = d_gpb_on
    let delays[2] = d_gna_on
    let delays[3] = d_gnb_on
    let delays[4] = d_rst_off
    let delays[5] = d_rstb_off
    let delays[6] = d_gpa_off
    let delays[7] = d_gpb_off
    let delays[8] = d_gna_off
    let delays[9] = d_gnb_off
    let delays[10] = d_cmp_on
    let delays[11] = d_cmp_off
    let delays[12] = d_rst_on
    let delays[13] = d_rstb_on
    let longest = vecmax(delays)
    let const.worst = (const.worst + longest + abs(const.worst - longest))/2
    echo "longest corner=$corner temp=$tdeg delay_ns=$&longest limit_ns=4"
    destroy all
  end
  remcirc
end
setplot const
echo "worst delay_ns=$&worst limit_ns=4"
.endc
.end
