dac6_nand2: A to Y and B to Y delay into one and into four NAND gates
* ----------------------------------------------------------------------------
* nand2.sp              dac6_nand2 delays from each input
* ----------------------------------------------------------------------------

* The other input of every gate is held high, so that each gate inverts the
* input it is driven on. The loads take Y on their A input.
Vavdd  avdd  0     {vdd}

* the source rises at 2 ns and falls at 12.1 ns; the driven input of each
* gate under test is the source through a copy of the gate
Vin    in    0     PULSE(0 {vdd} 2n 100p 100p 10n 40n)

* ============================================================================
* From A
* ============================================================================

Xda1    in    avdd  a1    avdd  0  dac6_nand2
Xdut1a  a1    avdd  ya1   avdd  0  dac6_nand2
Xla1    ya1   avdd  la1   avdd  0  dac6_nand2

Xda4    in    avdd  a4    avdd  0  dac6_nand2
Xdut4a  a4    avdd  ya4   avdd  0  dac6_nand2
Xla41   ya4   avdd  la41  avdd  0  dac6_nand2
Xla42   ya4   avdd  la42  avdd  0  dac6_nand2
Xla43   ya4   avdd  la43  avdd  0  dac6_nand2
Xla44   ya4   avdd  la44  avdd  0  dac6_nand2

* ============================================================================
* From B
* ============================================================================

Xdb1    in    avdd  b1    avdd  0  dac6_nand2
Xdut1b  avdd  b1    yb1   avdd  0  dac6_nand2
Xlb1    yb1   avdd  lb1   avdd  0  dac6_nand2

Xdb4    in    avdd  b4    avdd  0  dac6_nand2
Xdut4b  avdd  b4    yb4   avdd  0  dac6_nand2
Xlb41   yb4   avdd  lb41  avdd  0  dac6_nand2
Xlb42   yb4   avdd  lb42  avdd  0  dac6_nand2
Xlb43   yb4   avdd  lb43  avdd  0  dac6_nand2
Xlb44   yb4   avdd  lb44  avdd  0  dac6_nand2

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
