dac6_rx at 100 MHz from DVDD into the clock tree's first buffer
* ----------------------------------------------------------------------------
* bench.sp              dac6_rx delay and duty cycle at 100 MHz
* ----------------------------------------------------------------------------

* signoff supplies the models, the temperature, vdd, dvdd and the extracted
* cells; post.py reads rx.raw for missed flips

* ============================================================================
* Supplies and input
* ============================================================================

Vavdd  avdd  0  {vdd}
Vdvdd  dvdd  0  {dvdd}

* 100 MHz square wave at DVDD level, 100 ps edges, first rise at 1 ns
Va     a     0  PULSE(0 {dvdd} 1n 100p 100p 4.9n 10n)

* ============================================================================
* Receiver and load
* ============================================================================

Xrx    a  y  dvdd  avdd  0  dac6_rx

* Driven side by side from one 200 ps AVDD edge, the extracted dac6_buf input
* draws 1.5% more charge than the CLK pin of the extracted dac6_dff at typ,
* slow and fast (34.2 against 33.7 fC at typ), so the buffer is the load.
Xload  y  z  avdd  0  dac6_buf

.control
set filetype=binary
save a y avdd dvdd
tran 2p 102n
write rx.raw

* delays and duty cycle on the eighth period, from 71 ns
let half_a = v(dvdd)[0] / 2
let half_y = v(avdd)[0] / 2
meas tran delay_rise_s trig v(a) val=$&half_a td=70.5n rise=1 targ v(y) val=$&half_y td=70.5n rise=1
meas tran delay_fall_s trig v(a) val=$&half_a td=70.5n fall=1 targ v(y) val=$&half_y td=70.5n fall=1
meas tran high_s trig v(y) val=$&half_y td=70.5n rise=1 targ v(y) val=$&half_y td=70.5n fall=1
meas tran period_s trig v(y) val=$&half_y td=70.5n rise=1 targ v(y) val=$&half_y td=70.5n rise=2
let delay_rise_ns = delay_rise_s * 1e9
let delay_fall_ns = delay_fall_s * 1e9
let duty_pct      = 100 * high_s / period_s
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "duty_pct = $&duty_pct"
.endc

.end
