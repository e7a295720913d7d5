* Sizing transient: one rise and one fall of PAD into the load

* The sizing tool fills the fields in braces and writes the deck into each run's folder
* (build/outbuf/sizing/ROUND/runs/NN_CORNER/slew.sp), where ngspice -b slew.sp repeats it.
.lib {library} {process}
.include {netlist}
.temp {temp}
* Tight time-step control holds the slews and charges of 5 ps fixed steps within 0.3 %,
* at a quarter of their cost.
.option reltol=1e-4 trtol=1
.param vio={vddio} vcore={vdd}

* supplies
Vvdd VDD 0 {{vcore}}
Vvss VSS 0 0
Vq VDDIO_Q 0 {{vio}}
Vvddio VDDIO 0 {{vio}}
Vvssio VSSIO 0 0

* DOUT rises at 2 ns and falls at 37 ns; OE, MODE and the codes are static
Vdout DOUT 0 PWL(0 0 2n 0 2.1n {{vcore}} 37n {{vcore}} 37.1n 0)
Voe OE 0 {{vcore}}
Vmode MODE 0 {mode_level}
Vpcode1 PCODE1 0 {p_fast}
Vpcode0 PCODE0 0 {p_slow}
Vncode1 NCODE1 0 {n_fast}
Vncode0 NCODE0 0 {n_slow}

* the cell, with PAD into the load through a current sense
Xdut {ports} {cell}
Vpad PAD load 0
Cload load 0 {cload}

.control
set num_threads=1
tran 100p 72n 0 100p

* slew between 20 and 80 % of VDDIO
meas tran t20r when v(pad)={low} rise=1
meas tran t80r when v(pad)={high} rise=1
meas tran t80f when v(pad)={high} fall=1
meas tran t20f when v(pad)={low} fall=1

* charge in the leg that turns off, until 5 ns after the edge
let rise_end = t80r + 5e-9
let fall_end = t20f + 5e-9
meas tran q_rise integ i(vvssio) from=2n to=$&rise_end
meas tran q_fall integ i(vvddio) from=37n to=$&fall_end

echo "slew_rise = $&t20r $&t80r"
echo "slew_fall = $&t80f $&t20f"
echo "charge = $&q_rise $&q_fall"
.endc
.end
