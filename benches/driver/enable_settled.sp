* Driver OE-off current, operating point against a settled transient

* set the pad supply, mode and codes
.param io_supply = {vddio_nom*supply}
.param mode_level = {vddio_nom > 2.5 ? vdd : 0}
.param pf_level = {p_code >= 1 ? vdd : 0}
.param ps_level = {p_code >= 2 ? vdd : 0}
.param nf_level = {n_code >= 1 ? vdd : 0}
.param ns_level = {n_code >= 2 ? vdd : 0}

* The first case holds DOUT high and the second DOUT low.
.param case_low = 0
.param dout_level = {case_low > 0.5 ? 0 : vdd}

* PAD is driven to a rail until OE falls, then relaxes through 1 kohm and 20 pF (20 ns)
* for 50 time constants before the current is averaged over the last microsecond.
.param edge = 100p
.param t_off = 10n
.param t_from = 1u
.param t_stop = 2u

Xdut DOUT OE MODE PCODE1 PCODE0 NCODE1 NCODE0 PAD VDD VSS VDDIO_Q VDDIO VSSIO driver

* drive the supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vddio_q VDDIO_Q 0 {io_supply}
Vddio VDDIO 0 {io_supply}
Vssio VSSIO 0 0

* Drive the static inputs, and take OE low. The DC value of OE is low, so that an op
* analysis gives the enable bench's operating point while the transient starts driving.
Vmode MODE 0 {mode_level}
Vpcode1 PCODE1 0 {pf_level}
Vpcode0 PCODE0 0 {ps_level}
Vncode1 NCODE1 0 {nf_level}
Vncode0 NCODE0 0 {ns_level}
Vdout DOUT 0 {dout_level}
Voe OE 0 dc 0 pwl(0 {vdd} {t_off} {vdd} {t_off + edge} 0)

* load PAD through the pin current sense, resting at VDDIO/2 through 1 kohm
Vpad PAD LOAD 0
Cload LOAD 0 {cload}
Rterm LOAD TERM 1k
Vterm TERM 0 {io_supply/2}

* pass the timeline to the measurements
.csparam t_from = {t_from}
.csparam t_stop = {t_stop}

* Tight tolerances, because the current sought is far below the load's charging current.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1

* For DOUT high, then DOUT low, take the enable bench's operating point (OE low from the
* start) beside the transient's mean and largest pin current once PAD has settled.
* Every analysis opens a plot of its own, so figures pass between them as variables.
foreach low 0 1
  alterparam case_low = $low
  reset
  op
  let op_ua = 1e6*abs(i(vpad))
  set op = "$&op_ua"
  tran 1n $&t_stop 0 10n
  meas tran mean_a avg i(vpad) from=$&t_from to=$&t_stop
  meas tran peak_a max i(vpad) from=$&t_from to=$&t_stop
  meas tran dip_a min i(vpad) from=$&t_from to=$&t_stop
  let mean_ua = 1e6*abs(mean_a)
  let peak_ua = 1e6*(abs(peak_a) + abs(dip_a) + abs(abs(peak_a) - abs(dip_a)))/2
  if $low = 0
    set high_op = $op
    set high_mean = "$&mean_ua"
    set high_peak = "$&peak_ua"
  end
end

* print the figures
let high_op_ua = $high_op
let high_mean_ua = $high_mean
let high_peak_ua = $high_peak
let low_op_ua = $op
let low_mean_ua = mean_ua
let low_peak_ua = peak_ua
print high_op_ua high_mean_ua high_peak_ua
print low_op_ua low_mean_ua low_peak_ua
.endc

.end
