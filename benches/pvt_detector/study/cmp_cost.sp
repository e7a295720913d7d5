* Comparator decision cost

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include benches/pvt_detector/study/cmp_latch.sp

* one comparator deciding 2 mV at 0.6 of a 1.8 V supply, from a preset SR latch
Vdd vdd 0 1.8
Vss vss 0 0
Vclk clk 0 pwl(0 1.8 5n 1.8 5.2n 0)
Vplus plus 0 1.081
Vminus minus 0 1.079
Xcompare plus minus clk q vdd vss cmp_compare_n
.ic v(q)=0

.control
set num_threads=1
option temp=25
tran 20p 25.1n
meas tran t_decide when v(q)=0.9 rise=1
rusage trantime traniter tranpoints
.endc
.end
