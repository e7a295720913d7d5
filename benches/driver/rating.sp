* Driver rating bench

* cocoa-drive rating points these two lines at signoff's header and the netlist
.include header.spice
.include dut.spice

* set the pad supply, mode and codes
.param io_supply = {vddio_nom*supply}
.param mode_level = {vddio_nom > 2.5 ? vdd : 0}
.param pf_level = {p_code >= 1 ? vdd : 0}
.param ps_level = {p_code >= 2 ? vdd : 0}
.param nf_level = {n_code >= 1 ? vdd : 0}
.param ns_level = {n_code >= 2 ? vdd : 0}

* The slowest fall (ss, 0 C, low supply, 1.8 V mode) reaches PAD about 30 ns after DOUT,
* so each level is held for 60 ns before the next edge.
.param edge = 100p
.param t_rise = 10n
.param t_fall = 70n
.param t_stop = 130n

Xdut DOUT OE MODE PCODE1 PCODE0 NCODE1 NCODE0 PAD VDD VSS VDDIO_Q VDDIO VSSIO driver

* drive the supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vddio_q VDDIO_Q 0 {io_supply}
Vddio VDDIO 0 {io_supply}
Vssio VSSIO 0 0

* drive the static inputs
Voe OE 0 {vdd}
Vmode MODE 0 {mode_level}
Vpcode1 PCODE1 0 {pf_level}
Vpcode0 PCODE0 0 {ps_level}
Vncode1 NCODE1 0 {nf_level}
Vncode0 NCODE0 0 {ns_level}

* drive DOUT: settled low, one rise, high, one fall, low
Vdout DOUT 0 pwl(0 0 {t_rise} 0 {t_rise + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)

* load PAD
Cload PAD 0 {cload}

.csparam t_stop = {t_stop}

* Tighten the step control so that the fast coupling peaks are resolved. At the default
* tolerance the worst peak read 1 % low against a run with 10 ps steps.
.options reltol=1e-4
* KLU gives the default solver's terminal voltages in less time.
.options klu

.control
set num_threads=1
set filetype=binary
tran 100p $&t_stop 0 200p
write rating.raw
let stop = t_stop
echo "rating stop time = $&stop"
.endc

.end
