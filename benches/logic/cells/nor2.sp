dac6_nor2: A to Y and B to Y delay into one and into four NOR gates
* ----------------------------------------------------------------------------
* nor2.sp               dac6_nor2 delays from each input
* ----------------------------------------------------------------------------

* The other input of every gate is held low, so that each gate inverts the
* input it is driven on. The loads take Y on their A input.
Vavdd  avdd  0     {vdd}

* the source rises at 2 ns and falls at 12.1 ns; the driven input of each
* gate under test is the source through a copy of the gate
Vin    in    0     PULSE(0 {vdd} 2n 100p 100p 10n 40n)

* ============================================================================
* From A
* ============================================================================

Xda1    in    0     a1    avdd  0  dac6_nor2
Xdut1a  a1    0     ya1   avdd  0  dac6_nor2
Xla1    ya1   0     la1   avdd  0  dac6_nor2

Xda4    in    0     a4    avdd  0  dac6_nor2
Xdut4a  a4    0     ya4   avdd  0  dac6_nor2
Xla41   ya4   0     la41  avdd  0  dac6_nor2
Xla42   ya4   0     la42  avdd  0  dac6_nor2
Xla43   ya4   0     la43  avdd  0  dac6_nor2
Xla44   ya4   0     la44  avdd  0  dac6_nor2

* ============================================================================
* From B
* ============================================================================

Xdb1    in    0     b1    avdd  0  dac6_nor2
Xdut1b  0     b1    yb1   avdd  0  dac6_nor2
Xlb1    yb1   0     lb1   avdd  0  dac6_nor2

Xdb4    in    0     b4    avdd  0  dac6_nor2
Xdut4b  0     b4    yb4   avdd  0  dac6_nor2
Xlb41   yb4   0     lb41  avdd  0  dac6_nor2
Xlb42   yb4   0     lb42  avdd  0  dac6_nor2
Xlb43   yb4   0     lb43  avdd  0  dac6_nor2
Xlb44   yb4   0     lb44  avdd  0  dac6_nor2

.control
tran 5p 24n
let half = v(avdd)[0] / 2

meas tran t_af1 trig v(a1) val=$&half rise=1 targ v(ya1) val=$&half fall=1
meas tran t_ar1 trig v(a1) val=$&half fall=1 targ v(ya1) val=$&half rise=1
meas tran t_af4 trig v(a4) val=$&half rise=1 targ v(ya4) val=$&half fall=1
meas tran t_ar4 trig v(a4) val=$&half fall=1 targ v(ya4) val=$&half rise=1
meas tran t_bf1 trig v(b1) val=$&half rise=1 targ v(yb1) val=$&half fall=1
meas tran t_br1 trig v(b1) val=$&half fall=1 targ v(yb1) val=$&half rise=1
meas tran t_bf4 trig v(b4) val=$&half rise=1 targ v(yb4) val=$&half fall=1
meas tran t_br4 trig v(b4) val=$&half fall=1 targ v(yb4) val=$&half rise=1

let a_y_fall_1load_ns = t_af1 * 1e9
let a_y_rise_1load_ns = t_ar1 * 1e9
let a_y_fall_4load_ns = t_af4 * 1e9
let a_y_rise_4load_ns = t_ar4 * 1e9
let b_y_fall_1load_ns = t_bf1 * 1e9
let b_y_rise_1load_ns = t_br1 * 1e9
let b_y_fall_4load_ns = t_bf4 * 1e9
let b_y_rise_4load_ns = t_br4 * 1e9
print a_y_fall_1load_ns a_y_rise_1load_ns a_y_fall_4load_ns a_y_rise_4load_ns
print b_y_fall_1load_ns b_y_rise_1load_ns b_y_fall_4load_ns b_y_rise_4load_ns
.endc

.end
