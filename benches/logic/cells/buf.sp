dac6_buf: A to Y delay into one and into four buffers
* ----------------------------------------------------------------------------
* buf.sp                dac6_buf delays, one and four loads
* ----------------------------------------------------------------------------

Vavdd  avdd  0     {vdd}

* the source rises at 2 ns and falls at 12.1 ns; A of each buffer under
* test is the source through a copy of the buffer
Vin    in    0     PULSE(0 {vdd} 2n 100p 100p 10n 40n)

* ============================================================================
* One load
* ============================================================================

Xd1    in    a1    avdd  0  dac6_buf
Xdut1  a1    y1    avdd  0  dac6_buf
Xl1    y1    l1    avdd  0  dac6_buf

* ============================================================================
* Four loads
* ============================================================================

Xd4    in    a4    avdd  0  dac6_buf
Xdut4  a4    y4    avdd  0  dac6_buf
Xl41   y4    l41   avdd  0  dac6_buf
Xl42   y4    l42   avdd  0  dac6_buf
Xl43   y4    l43   avdd  0  dac6_buf
Xl44   y4    l44   avdd  0  dac6_buf

.control
tran 5p 24n
let half = v(avdd)[0] / 2

meas tran t_rise_1 trig v(a1) val=$&half rise=1 targ v(y1) val=$&half rise=1
meas tran t_fall_1 trig v(a1) val=$&half fall=1 targ v(y1) val=$&half fall=1
meas tran t_rise_4 trig v(a4) val=$&half rise=1 targ v(y4) val=$&half rise=1
meas tran t_fall_4 trig v(a4) val=$&half fall=1 targ v(y4) val=$&half fall=1

let a_y_fall_1load_ns = t_fall_1 * 1e9
let a_y_rise_1load_ns = t_rise_1 * 1e9
let a_y_fall_4load_ns = t_fall_4 * 1e9
let a_y_rise_4load_ns = t_rise_4 * 1e9
print a_y_fall_1load_ns a_y_rise_1load_ns a_y_fall_4load_ns a_y_rise_4load_ns
.endc

.end
