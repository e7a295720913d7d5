* Comparator decision time and static current

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.include benches/pvt_detector/study/cmp_latch.sp

* supply, and CLK falling at 5 ns, then held low
.param vio = 1.62
Vdd vdd 0 {vio}
Vss vss 0 0
Bclk clk 0 v = v(vdd)*(time < 5n ? 1 : (time < 5.2n ? (5.2n - time)/0.2n : 0))

* 2 mV at 0.6 and at 0.75 of the supply, each way round, every SR latch preset the wrong way
Vlow_hi low_hi 0 {0.6*vio + 1m}
Vlow_lo low_lo 0 {0.6*vio - 1m}
Vhigh_hi high_hi 0 {0.75*vio + 1m}
Vhigh_lo high_lo 0 {0.75*vio - 1m}
Xlow_up low_hi low_lo clk q_low_up vdd vss cmp_compare_n
Xlow_down low_lo low_hi clk q_low_down vdd vss cmp_compare_n
Xhigh_up high_hi high_lo clk q_high_up vdd vss cmp_compare_n
Xhigh_down high_lo high_hi clk q_high_down vdd vss cmp_compare_n
.ic v(q_low_up)=0 v(q_low_down)={vio} v(q_high_up)=0 v(q_high_down)={vio}

.control
set num_threads=1
if $?deck
else
  set deck = benches/pvt_detector/study/cmp_timing.sp
end
if $?run
else
  set run = /tmp/cmp_timing_run.sp
end

* slowest corner at the lowest supply, fastest at the highest
set corners = ( ss ff )
set supplies = ( 1.62 3.63 )
let point = 0
foreach corner $corners
  let point = point + 1
  shell sed -n -e "/^.control/,/^.endc/d" -e "s:sky130.lib.spice ss$:sky130.lib.spice $corner:" -e "w $run" $deck
  source $run
  set supply = $supplies[$&point]
  alterparam vio = $supply
  let vio = $supply
  foreach celsius 0 100
    reset
    option temp=$celsius
    tran 20p 60n
    let half = vio/2

    * decision time from the CLK fall to the SR latch output
    meas tran t_clk when v(clk)=half fall=1
    meas tran t_low_up when v(q_low_up)=half rise=1
    meas tran t_low_down when v(q_low_down)=half fall=1
    meas tran t_high_up when v(q_high_up)=half rise=1
    meas tran t_high_down when v(q_high_down)=half fall=1
    let low_ns = 1e9*(max(t_low_up, t_low_down) - t_clk)
    let high_ns = 1e9*(max(t_high_up, t_high_down) - t_clk)

    * supply current of one comparator with CLK held high before, and held low after
    meas tran i_precharge avg i(vdd) from=3n to=4.5n
    meas tran i_decided avg i(vdd) from=55n to=60n
    let precharge_pa = -1e12*i_precharge/4
    let decided_pa = -1e12*i_decided/4
    echo timing $corner $celsius C $supply V: decision at 0.6 of VDDIO_Q $&low_ns ns at 0.75 $&high_ns ns
    echo current $corner $celsius C $supply V per comparator: CLK high $&precharge_pa pA CLK low $&decided_pa pA
    destroy
  end
end
quit
.endc
.end
