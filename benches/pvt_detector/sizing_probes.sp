* Probes of the sizing run, added to the codes bench before its print: every tap and both
* capacitors where the third measurement is sampled, and the sample and reset delays.
let t_third = 3*period
let mid = io_supply/2
meas tran t_sample when v(xdut.sck)=$&mid rise=1 from=$&t_third
meas tran t_reset when v(xdut.rst)=$&mid rise=1 from=$&t_third
meas tran s_cap_p find v(xdut.cap_p) at=$&t_sample
meas tran s_cap_n find v(xdut.cap_n) at=$&t_sample
meas tran s_tap_p1v8_lo find v(xdut.tap_p1v8_lo) at=$&t_sample
meas tran s_tap_p1v8_hi find v(xdut.tap_p1v8_hi) at=$&t_sample
meas tran s_tap_p3v3_lo find v(xdut.tap_p3v3_lo) at=$&t_sample
meas tran s_tap_p3v3_hi find v(xdut.tap_p3v3_hi) at=$&t_sample
meas tran s_tap_n1v8_lo find v(xdut.tap_n1v8_lo) at=$&t_sample
meas tran s_tap_n1v8_hi find v(xdut.tap_n1v8_hi) at=$&t_sample
meas tran s_tap_n3v3_lo find v(xdut.tap_n3v3_lo) at=$&t_sample
meas tran s_tap_n3v3_hi find v(xdut.tap_n3v3_hi) at=$&t_sample
let sample_ns = (t_sample - t_third)*1e9
let reset_ns = (t_reset - t_third)*1e9
print sample_ns reset_ns s_cap_p s_cap_n s_tap_p1v8_lo s_tap_p1v8_hi s_tap_p3v3_lo s_tap_p3v3_hi s_tap_n1v8_lo s_tap_n1v8_hi s_tap_n3v3_lo s_tap_n3v3_hi
