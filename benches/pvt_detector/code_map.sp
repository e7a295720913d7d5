* Corner detector code map: one process and mode, temperature and supply looped in one run

* The sizing step fills the fields in braces and writes the deck into each run's folder
* (build/outbuf/sizing/pvt_detector/map/PROCESS_MODE/deck.sp), where ngspice -b deck.sp
* repeats it. The model lines come from the library's section of the process, with the
* capacitor corner of the run.
{models}
.include {netlist}

.param period = {{1/({clk_mhz}*1e6)}}
.param edge = 200p

Xdut {ports} pvt_detector

* Every point starts from power-up: the supply ramps in 10 ns, CLK rises at each period and
* the code is read after the third rise, where the first agreeing pair has reached the outputs.
Vvss VSS 0 0
Vddio_q VDDIO_Q 0 pwl(0 0 10n {vddio})
Vmode MODE_Q 0 pwl(0 0 10n {mode_level})
Vclk CLK_Q 0 pulse(0 {vddio} {{period}} {{edge}} {{edge}} {{period/2 - edge}} {{period}})

.csparam period = {{period}}
.options klu

.control
set num_threads=1
let t_read = 3.9*period
let t_cap = 3*period + 1n
let high = period/2 - 200p
* Loop with option temp and alter, never reset, which would restore the first temperature.
foreach tdeg {temps}
  foreach supply {supplies}
    option temp=$tdeg
    let level = {vddio_nom}*$supply
    let mode = {mode_level}*$supply
    alter @vddio_q[pwl] = [ 0 0 10n $&level ]
    alter @vmode[pwl] = [ 0 0 10n $&mode ]
    alter @vclk[pulse] = [ 0 $&level $&period 200p 200p $&high $&period ]
    tran 200p $&t_read 0 20n uic
    meas tran pf find v(pf) at=$&t_read
    meas tran ps find v(ps) at=$&t_read
    meas tran nf find v(nf) at=$&t_read
    meas tran ns find v(ns) at=$&t_read
    meas tran lk find v(locked) at=$&t_read
    meas tran cp find v(xdut.cap_p) at=$&t_cap
    meas tran cn find v(xdut.cap_n) at=$&t_cap
    echo "point temp=$tdeg supply=$supply level=$&level pf=$&pf ps=$&ps nf=$&nf ns=$&ns locked=$&lk cap_p=$&cp cap_n=$&cn"
    destroy all
  end
end
.endc
.end
