* Comparator trip point on the held capacitor

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include benches/pvt_detector/study/cmp_latch.sp

* P detector taps as shares of VDDIO_Q in the mode, the string in ohm and the hold instant
.param mode_hi = 0
.param vio = {mode_hi ? 3.3 : 1.8}
.param share_lo = {mode_hi ? 0.4136 : 0.5976}
.param share_hi = {mode_hi ? 0.4415 : 0.6787}
.param string = 60k
.param t_hold = 2n
.model hold_switch sw vt = 0.5 vh = 0.1 ron = 10 roff = 1e15

* Two comparators on one held MIM capacitor (0.45 pF), which starts at set until a switch lets
* go at t_hold
.subckt kick_detector set tap_lo tap_hi q_lo q_hi clk vdd vss
Shold hold set close vss hold_switch
Vclose close vss pwl(0 1 {t_hold} 1 {t_hold + 0.1n} 0)
Xcap hold vss sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
Xlo hold tap_lo clk q_lo vdd vss cmp_compare_n
Xhi hold tap_hi clk q_hi vdd vss cmp_compare_n
.ends kick_detector

* reference string of one detector
.subckt kick_string tap_lo tap_hi vdd vss
Rlo vss tap_lo {string*share_lo}
Rmid tap_lo tap_hi {string*(share_hi - share_lo)}
Rhi tap_hi vdd {string*(1 - share_hi)}
.ends kick_string

Vdd vdd 0 {vio}
Vss vss 0 0
Bclk clk 0 v = v(vdd)*(time < 5n ? 1 : (time < 5.2n ? (5.2n - time)/0.2n : 0))

* ideal taps, and each start level as a tap plus the offset of its source
Vref_lo ref_lo 0 {vio*share_lo}
Vref_hi ref_hi 0 {vio*share_hi}
Vstiff_lo stiff_lo ref_lo 0
Vstiff_hi stiff_hi ref_hi 0
Vheld_lo held_lo ref_lo 0
Vheld_hi held_hi ref_hi 0
Vbare_lo bare_lo ref_lo 0
Vbare_hi bare_hi ref_hi 0
Vmatched_lo matched_lo ref_lo 0
Vmatched_hi matched_hi ref_hi 0

* stiff inputs, for the trip point of the latch alone
Xstiff_lo stiff_lo ref_lo clk q_stiff_lo vdd vss cmp_compare_n
Xstiff_hi stiff_hi ref_hi clk q_stiff_hi vdd vss cmp_compare_n

* detectors on ideal taps, one near each tap
Xheld_lo held_lo ref_lo ref_hi q_held_lo q_held_lo_other clk vdd vss kick_detector
Xheld_hi held_hi ref_lo ref_hi q_held_hi_other q_held_hi clk vdd vss kick_detector

* detectors on strings without tap capacitors
Xbare_lo bare_lo bl_lo bl_hi q_bare_lo q_bare_lo_other clk vdd vss kick_detector
Xbare_hi bare_hi bh_lo bh_hi q_bare_hi_other q_bare_hi clk vdd vss kick_detector
Xsbl bl_lo bl_hi vdd vss kick_string
Xsbh bh_lo bh_hi vdd vss kick_string

* detectors on strings with a MIM capacitor on each tap (0.225 pF)
Xmatched_lo matched_lo ml_lo ml_hi q_matched_lo q_matched_lo_other clk vdd vss kick_detector
Xmatched_hi matched_hi mh_lo mh_hi q_matched_hi_other q_matched_hi clk vdd vss kick_detector
Xsml ml_lo ml_hi vdd vss kick_string
Xsmh mh_lo mh_hi vdd vss kick_string
Xcml_lo ml_lo vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
Xcml_hi ml_hi vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
Xcmh_lo mh_lo vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
Xcmh_hi mh_hi vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4

.control
set num_threads=1
let t_check = 25.1n
set probes = ( stiff_lo stiff_hi held_lo held_hi bare_lo bare_hi matched_lo matched_hi )

* P detector taps in each mode at tt, 25 C
foreach mode_hi 0 1
  alterparam mode_hi = $mode_hi
  reset
  let vio = 1.8 + 1.5*$mode_hi
  option temp=25

  * bisect the offset of every start level at once, from -250 mV to +250 mV
  foreach probe $probes
    let low_$probe = -0.25
    let high_$probe = 0.25
  end
  let index = 0
  while index lt 15
    foreach probe $probes
      let mid = (low_$probe + high_$probe)/2
      alter v$probe dc = $&mid
    end
    tran 20p $&t_check
    let last = length(time) - 1
    foreach probe $probes
      let mid = (low_$probe + high_$probe)/2
      if v(q_$probe)[last] gt vio/2
        let high_$probe = mid
      else
        let low_$probe = mid
      end
    end
    destroy
    let index = index + 1
  end

  * print each trip point from its tap, and its shift from the stiff one
  foreach probe $probes
    let trip_$probe = 500*(low_$probe + high_$probe)
  end
  foreach side lo hi
    let stiff = trip_stiff_$side
    let held = trip_held_$side - stiff
    let bare = trip_bare_$side - stiff
    let matched = trip_matched_$side - stiff
    echo trip $&vio V $side: stiff $&stiff mV, shift on ideal taps $&held mV, on the string $&bare mV, with tap capacitors $&matched mV
  end
end
quit
.endc
.end
