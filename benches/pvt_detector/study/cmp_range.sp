* Comparator input range

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include benches/pvt_detector/study/cmp_latch.sp

* supply, and CLK falling at 5 ns with a 0.2 ns edge
.param vio = 1.62
Vdd vdd 0 {vio}
Vss vss 0 0
Bclk clk 0 v = v(vdd)*(time < 5n ? 1 : (time < 5.2n ? (5.2n - time)/0.2n : 0))

* inputs 2 mV apart around each pair's common mode
Vnhi nhi 0 1.001
Vnlo nlo 0 0.999
Vphi phi 0 0.501
Vplo plo 0 0.499

* each pair once with plus above minus and once below, its SR latch preset the wrong way
Xna nhi nlo clk qna vdd vss cmp_compare_n
Xnb nlo nhi clk qnb vdd vss cmp_compare_n
Xpa phi plo clk qpa vdd vss cmp_compare_p
Xpb plo phi clk qpb vdd vss cmp_compare_p
.ic v(qna)=0 v(qnb)={vio} v(qpa)=0 v(qpb)={vio}

.control
set num_threads=1
if $?deck
else
  set deck = benches/pvt_detector/study/cmp_range.sp
end
if $?run
else
  set run = /tmp/cmp_range_run.sp
end

* half step of the input pairs and the check instant, 20 ns after the CLK fall
let half = 1m
let t_check = 25.1n

foreach corner tt ss ff sf fs

  * load the deck again with this corner's models
  shell sed -n -e "/^.control/,/^.endc/d" -e "s:sky130.lib.spice tt$:sky130.lib.spice $corner:" -e "w $run" $deck
  source $run

  foreach supply 1.62 3.63
    foreach temp 0 100
      alterparam vio = $supply
      reset
      option temp=$temp
      let vio = $supply

      * check the middle of each range (0.75 of the supply for the N pair, 0.25 for the P
      * pair) and the rails, then bisect each edge between the middle and its rail
      let n_middle = 0.75*vio
      let p_middle = 0.25*vio
      let n_low_fail = 0.3
      let n_low_pass = n_middle
      let n_high_fail = vio - half
      let n_high_pass = n_middle
      let p_low_fail = half
      let p_low_pass = p_middle
      let p_high_fail = vio - half
      let p_high_pass = p_middle
      let n_rail = 0
      let p_ground = 0
      let n_middle_ok = 0
      let p_middle_ok = 0
      let index = 0
      while index lt 20
        if index eq 0
          let n_mid = n_middle
          let p_mid = p_middle
        end
        if index eq 1
          let n_mid = n_high_fail
          let p_mid = p_low_fail
        end
        if index ge 2
          if index lt 11
            let n_mid = (n_low_fail + n_low_pass)/2
            let p_mid = (p_high_fail + p_high_pass)/2
          else
            let n_mid = (n_high_fail + n_high_pass)/2
            let p_mid = (p_low_fail + p_low_pass)/2
          end
        end
        alter vnhi dc = $&n_mid + $&half
        alter vnlo dc = $&n_mid - $&half
        alter vphi dc = $&p_mid + $&half
        alter vplo dc = $&p_mid - $&half
        tran 20p $&t_check
        let last = length(time) - 1
        let n_ok = (v(qna)[last] gt vio/2) and (v(qnb)[last] lt vio/2)
        let p_ok = (v(qpa)[last] gt vio/2) and (v(qpb)[last] lt vio/2)
        if index eq 0
          let n_middle_ok = n_ok
          let p_middle_ok = p_ok
        end
        if index eq 1
          let n_rail = n_ok
          let p_ground = p_ok
          if n_ok
            let n_high_pass = n_high_fail
          end
          if p_ok
            let p_low_pass = p_low_fail
          end
        end
        if index ge 2
          if index lt 11
            if n_ok
              let n_low_pass = n_mid
            else
              let n_low_fail = n_mid
            end
            if p_ok
              let p_high_pass = p_mid
            else
              let p_high_fail = p_mid
            end
          else
            if n_ok
              let n_high_pass = n_mid
            else
              let n_high_fail = n_mid
            end
            if p_ok
              let p_low_pass = p_mid
            else
              let p_low_fail = p_mid
            end
          end
        end
        destroy
        let index = index + 1
      end
      echo range $corner $temp C $supply V nmos $&n_low_pass to $&n_high_pass middle $&n_middle_ok pmos $&p_low_pass to $&p_high_pass middle $&p_middle_ok
    end
  end
  destroy all
end
quit
.endc
.end
