* Corner detector codes bench

* set the pad supply, the mode and the expected code bits
.param io_supply = {vddio_nom*supply}
.param mode_level = {vddio_nom > 2.5 ? io_supply : 0}
.param pf_bit = {p_code >= 1 ? 1 : 0}
.param ps_bit = {p_code >= 2 ? 1 : 0}
.param nf_bit = {n_code >= 1 ? 1 : 0}
.param ns_bit = {n_code >= 2 ? 1 : 0}

* place the clock: three rises to lock, CLK held low for a microsecond in a charging half,
* then three rises more
.param period = {1/(clk_mhz*1e6)}
.param edge = 200p
.param ramp = 10n
.param t_stop = {3*period + period/2}
.param t_restart = {t_stop + 1u + period/2}
.param t_end = {t_restart + 2*period + period*0.9}
.param tmax = 20n

Xdut CLK_Q MODE_Q PF PS NF NS LOCKED VDDIO_Q VSS pvt_detector

* ramp the supply from zero, so that every node starts from power-up
Vvss VSS 0 0
Vddio_q VDDIO_Q 0 pwl(0 0 {ramp} {io_supply})
Vmode MODE_Q 0 pwl(0 0 {ramp} {mode_level})
Vclk CLK_Q 0 pwl(0 0
+ {1*period} 0 {1*period+edge} {io_supply}
+ {1*period+period/2} {io_supply} {1*period+period/2+edge} 0
+ {2*period} 0 {2*period+edge} {io_supply}
+ {2*period+period/2} {io_supply} {2*period+period/2+edge} 0
+ {3*period} 0 {3*period+edge} {io_supply}
+ {3*period+period/2} {io_supply} {3*period+period/2+edge} 0
+ {t_restart+0*period} 0 {t_restart+0*period+edge} {io_supply}
+ {t_restart+0*period+period/2} {io_supply} {t_restart+0*period+period/2+edge} 0
+ {t_restart+1*period} 0 {t_restart+1*period+edge} {io_supply}
+ {t_restart+1*period+period/2} {io_supply} {t_restart+1*period+period/2+edge} 0
+ {t_restart+2*period} 0 {t_restart+2*period+edge} {io_supply})

* pass the timeline to the measurements
.csparam period = {period}
.csparam t_stop = {t_stop}
.csparam t_restart = {t_restart}
.csparam t_end = {t_end}
.csparam tmax = {tmax}
.csparam io_supply = {io_supply}
.csparam pf_bit = {pf_bit}
.csparam ps_bit = {ps_bit}
.csparam nf_bit = {nf_bit}
.csparam ns_bit = {ns_bit}

.options klu

.control
set num_threads=1
tran 200p $&t_end 0 $&tmax uic

* Compare the outputs with the expected bits after lock, before each clock rise, in the stop
* and after the restart. A check with LOCKED low counts all four bits.
let half = io_supply/2
let errors = 0
let checks = 0
let at_list = vector(5)
let at_list[0] = t_stop - 1n
let at_list[1] = t_stop + 500n
let at_list[2] = t_restart + 0.9*period
let at_list[3] = t_restart + 1.9*period
let at_list[4] = t_end - 1n
let index = 0
while index < length(at_list)
  let at = at_list[index]
  meas tran pf_at find v(pf) at=$&at
  meas tran ps_at find v(ps) at=$&at
  meas tran nf_at find v(nf) at=$&at
  meas tran ns_at find v(ns) at=$&at
  meas tran lk_at find v(locked) at=$&at
  if lk_at lt half
    let errors = errors + 4
  else
    let errors = errors + abs((pf_at gt half) - pf_bit) + abs((ps_at gt half) - ps_bit)
    let errors = errors + abs((nf_at gt half) - nf_bit) + abs((ns_at gt half) - ns_bit)
  end
  let checks = checks + 1
  let index = index + 1
end

* take the capacitor voltages where the flip-flops sample the second and third measurements
let from_2 = 2*period
let from_3 = 3*period
meas tran sample_2 when v(xdut.sck)=$&half rise=1 from=$&from_2
meas tran sample_3 when v(xdut.sck)=$&half rise=1 from=$&from_3
meas tran cap_p_2 find v(xdut.cap_p) at=$&sample_2
meas tran cap_p_3 find v(xdut.cap_p) at=$&sample_3
meas tran cap_n_2 find v(xdut.cap_n) at=$&sample_2
meas tran cap_n_3 find v(xdut.cap_n) at=$&sample_3
let cap_p_v = cap_p_3
let cap_n_v = cap_n_3
let cap_p_share = cap_p_3/io_supply
let cap_n_share = cap_n_3/io_supply

* take the supply current with CLK stopped, after lock
let iq_from = t_stop + 500n
let iq_to = t_restart - 50n
meas tran iq_a avg i(vddio_q) from=$&iq_from to=$&iq_to
let iq_ua = -1e6*iq_a

print errors checks cap_p_v cap_n_v cap_p_share cap_n_share iq_ua
.endc
.end
