* Charging stack drive at the five process corners

* Run from the worktree root: ngspice -b benches/pvt_detector/study/charge_drive.sp
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* circbyline lower-cases its line, so every path goes through a setcs variable
setcs cont = /opt/pdk/sky130A/libs.tech/combined/continuous
setcs cells = benches/pvt_detector/study/charge_cells.sp

* Every stack conducts with all gates at the rail and |Vds| = VDDIO_Q/2, 25 C, beside the
* architecture's stack of eight devices W 4, L 0.5.
setplot const
let keep = vector(3)*0
foreach corner tt ss ff sf fs
  setcs fet = $cont/parameters_fet_{$corner}.spice
  circbyline * stack drive $corner
  circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
  circbyline .include $fet
  circbyline .include $cont/parameters_res_nom.spice
  circbyline .include $cont/parameters_cap_nom.spice
  circbyline .include $cont/models_global.spice
  circbyline .include $cont/models_fet.spice
  circbyline .include $cont/models_capacitors.spice
  circbyline .include $cells
  circbyline Vdd vdd 0 3.3
  circbyline Vgn gn 0 3.3
  circbyline Vgp gp 0 0
  circbyline Vsn sn 0 3.3
  circbyline Vsp sp 0 0
  circbyline Vhalf half 0 1.65
  circbyline Vna dna half 0
  circbyline Vnb dnb half 0
  circbyline Vn8 dn8 half 0
  circbyline Vpa dpa half 0
  circbyline Vpb dpb half 0
  circbyline Vp8 dp8 half 0
  circbyline Xna dna sn gn 0 0 charge_nstack w=0.9
  circbyline Xnb dnb gn gn 0 0 charge_nstack w=0.9
  circbyline Xpa dpa sp gp vdd vdd charge_pstack w=6.5
  circbyline Xpb dpb gp gp vdd vdd charge_pstack w=12
  circbyline Xn8 dn8 gn gn 0 0 charge_nstack8 w=4
  circbyline Xp8 dp8 gp gp vdd vdd charge_pstack8 w=4
  circbyline .end
  option temp=25
  foreach supply 3.3 1.8
    let half = $supply/2
    alter vdd dc=$supply
    alter vgn dc=$supply
    alter vsn dc=$supply
    alter vhalf dc=$&half
    op
    let n_a = -i(vna)*1e6
    let n_ab = -(i(vna) + i(vnb))*1e6
    let n_8 = -i(vn8)*1e6
    let p_a = i(vpa)*1e6
    let p_ab = (i(vpa) + i(vpb))*1e6
    let p_8 = i(vp8)*1e6
    let const.keep[0] = n_a
    let const.keep[1] = p_a
    let const.keep[2] = p_ab - p_a
    echo "drive corner=$corner supply=$supply n8w4_ua=$&n_8 n_a_ua=$&n_a n_ab_ua=$&n_ab p8w4_ua=$&p_8 p_a_ua=$&p_a p_ab_ua=$&p_ab"

    * move every gate 10 mV toward more drive, as a common threshold shift of the stack
    let high = $supply + 0.01
    alter vgn dc=$&high
    alter vsn dc=$&high
    alter vgp dc=-0.01
    alter vsp dc=-0.01
    op
    let n_a2 = -i(vna)*1e6
    let p_a2 = i(vpa)*1e6
    let p_b2 = i(vpb)*1e6
    let s_na = (n_a2/const.keep[0] - 1)/0.01
    let s_pa = (p_a2/const.keep[1] - 1)/0.01
    let s_pb = (p_b2/const.keep[2] - 1)/0.01
    echo "slope corner=$corner supply=$supply n_per_v=$&s_na p_a_per_v=$&s_pa p_b_per_v=$&s_pb"

    * the same move on the switch device alone, next to the capacitor
    destroy all
    alter vgn dc=$supply
    alter vgp dc=0
    op
    let s_n1 = (-i(vna)*1e6/const.keep[0] - 1)/0.01
    let s_p1 = (i(vpa)*1e6/const.keep[1] - 1)/0.01
    echo "switch corner=$corner supply=$supply n_per_v=$&s_n1 p_a_per_v=$&s_p1"
    alter vsn dc=$supply
    alter vsp dc=0
    destroy all
  end
  remcirc
end
.endc
.end
