* Comparator offset over mismatch samples

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm
.include benches/pvt_detector/study/cmp_latch.sp

* supply, common mode at 0.6 of it, and CLK falling at 5 ns
.param vio = 1.8
Vdd vdd 0 {vio}
Vss vss 0 0
Bclk clk 0 v = v(vdd)*(time < 5n ? 1 : (time < 5.2n ? (5.2n - time)/0.2n : 0))
Vref ref 0 1.08

* 30 comparators, each a mismatch sample, with the offset of its plus input on its own source
Vin1 in1 ref 0
Xc1 in1 ref clk q1 vdd vss cmp_compare_n
Vin2 in2 ref 0
Xc2 in2 ref clk q2 vdd vss cmp_compare_n
Vin3 in3 ref 0
Xc3 in3 ref clk q3 vdd vss cmp_compare_n
Vin4 in4 ref 0
Xc4 in4 ref clk q4 vdd vss cmp_compare_n
Vin5 in5 ref 0
Xc5 in5 ref clk q5 vdd vss cmp_compare_n
Vin6 in6 ref 0
Xc6 in6 ref clk q6 vdd vss cmp_compare_n
Vin7 in7 ref 0
Xc7 in7 ref clk q7 vdd vss cmp_compare_n
Vin8 in8 ref 0
Xc8 in8 ref clk q8 vdd vss cmp_compare_n
Vin9 in9 ref 0
Xc9 in9 ref clk q9 vdd vss cmp_compare_n
Vin10 in10 ref 0
Xc10 in10 ref clk q10 vdd vss cmp_compare_n
Vin11 in11 ref 0
Xc11 in11 ref clk q11 vdd vss cmp_compare_n
Vin12 in12 ref 0
Xc12 in12 ref clk q12 vdd vss cmp_compare_n
Vin13 in13 ref 0
Xc13 in13 ref clk q13 vdd vss cmp_compare_n
Vin14 in14 ref 0
Xc14 in14 ref clk q14 vdd vss cmp_compare_n
Vin15 in15 ref 0
Xc15 in15 ref clk q15 vdd vss cmp_compare_n
Vin16 in16 ref 0
Xc16 in16 ref clk q16 vdd vss cmp_compare_n
Vin17 in17 ref 0
Xc17 in17 ref clk q17 vdd vss cmp_compare_n
Vin18 in18 ref 0
Xc18 in18 ref clk q18 vdd vss cmp_compare_n
Vin19 in19 ref 0
Xc19 in19 ref clk q19 vdd vss cmp_compare_n
Vin20 in20 ref 0
Xc20 in20 ref clk q20 vdd vss cmp_compare_n
Vin21 in21 ref 0
Xc21 in21 ref clk q21 vdd vss cmp_compare_n
Vin22 in22 ref 0
Xc22 in22 ref clk q22 vdd vss cmp_compare_n
Vin23 in23 ref 0
Xc23 in23 ref clk q23 vdd vss cmp_compare_n
Vin24 in24 ref 0
Xc24 in24 ref clk q24 vdd vss cmp_compare_n
Vin25 in25 ref 0
Xc25 in25 ref clk q25 vdd vss cmp_compare_n
Vin26 in26 ref 0
Xc26 in26 ref clk q26 vdd vss cmp_compare_n
Vin27 in27 ref 0
Xc27 in27 ref clk q27 vdd vss cmp_compare_n
Vin28 in28 ref 0
Xc28 in28 ref clk q28 vdd vss cmp_compare_n
Vin29 in29 ref 0
Xc29 in29 ref clk q29 vdd vss cmp_compare_n
Vin30 in30 ref 0
Xc30 in30 ref clk q30 vdd vss cmp_compare_n

.control
set num_threads=1
if $?deck
else
  set deck = benches/pvt_detector/study/cmp_offset.sp
end
if $?run
else
  set run = /tmp/cmp_offset_run.sp
end
let t_check = 25.1n
set samples = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )

* draw the samples again from a fixed seed
setseed 24
shell sed -n -e "/^.control/,/^.endc/d" -e "w $run" $deck
source $run

* alter the sources only, so that both supplies see the same samples
option temp=25
foreach supply 1.8 3.3
  let vio = $supply
  let common = 0.6*vio
  alter vdd dc = $supply
  alter vref dc = $&common

  * bisect the trip point of every sample at once, from -30 mV to +30 mV
  foreach sample $samples
    let low_$sample = -0.03
    let high_$sample = 0.03
  end
  let index = 0
  while index lt 12
    foreach sample $samples
      let mid = (low_$sample + high_$sample)/2
      alter vin$sample dc = $&mid
    end
    tran 20p $&t_check
    let last = length(time) - 1
    foreach sample $samples
      let mid = (low_$sample + high_$sample)/2
      if v(q$sample)[last] gt vio/2
        let high_$sample = mid
      else
        let low_$sample = mid
      end
    end
    destroy
    let index = index + 1
  end

  * print every trip point, then their mean and spread
  let sum = 0
  let squares = 0
  foreach sample $samples
    let trip = 500*(low_$sample + high_$sample)
    let sum = sum + trip
    let squares = squares + trip*trip
    echo sample $supply V $sample: trip $&trip mV
  end
  let mean = sum/30
  let sigma = sqrt((squares - 30*mean*mean)/29)
  echo offset $supply V over 30 samples: mean $&mean mV, sigma $&sigma mV
end
quit
.endc
.end
