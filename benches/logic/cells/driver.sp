dac6_driver: A to DP and DN, output overlap and power-down, into one and into four drivers
* ----------------------------------------------------------------------------
* driver.sp             dac6_driver delays, overlap and power-down
* ----------------------------------------------------------------------------

* A and PD of each driver under test come from copies of the driver: DP of a
* copy follows its A, and DP of a copy with A high is the inverse of its PD,
* so the PD sources below are low where PD is high. Each output is loaded
* with the A input of one or four drivers, their PD low.
Vavdd  avdd  0     {vdd}

* ============================================================================
* Stimulus, in ns
* ============================================================================

* A   rises  5, falls 15, rises 30 and falls 35 under PD, rises 45,
*     falls  55 and rises 60 under PD
* PD  rises 25 with A low, falls 40, rises 50 with A high, falls 65
Vin    in    0  PWL(0 0  5n 0  5.1n {vdd}  15n {vdd}  15.1n 0  30n 0  30.1n {vdd}
+                  35n {vdd}  35.1n 0  45n 0  45.1n {vdd}  55n {vdd}  55.1n 0
+                  60n 0  60.1n {vdd})
Vpdin  pdin  0  PWL(0 {vdd}  25n {vdd}  25.1n 0  40n 0  40.1n {vdd}  50n {vdd}  50.1n 0
+                  65n 0  65.1n {vdd})

* ============================================================================
* One load
* ============================================================================

Xda1   in    0     a1    da1   avdd  0  dac6_driver
Xdp1   avdd  pdin  pd1   dpd1  avdd  0  dac6_driver
Xdut1  a1    pd1   dp1   dn1   avdd  0  dac6_driver
Xlp1   dp1   0     lp1   ln1   avdd  0  dac6_driver
Xln1   dn1   0     lp2   ln2   avdd  0  dac6_driver

* ============================================================================
* Four loads
* ============================================================================

Xda4   in    0     a4    da4   avdd  0  dac6_driver
Xdp4   avdd  pdin  pd4   dpd4  avdd  0  dac6_driver
Xdut4  a4    pd4   dp4   dn4   avdd  0  dac6_driver
Xlp41  dp4   0     lp41  ln41  avdd  0  dac6_driver
Xlp42  dp4   0     lp42  ln42  avdd  0  dac6_driver
Xlp43  dp4   0     lp43  ln43  avdd  0  dac6_driver
Xlp44  dp4   0     lp44  ln44  avdd  0  dac6_driver
Xln41  dn4   0     lp45  ln45  avdd  0  dac6_driver
Xln42  dn4   0     lp46  ln46  avdd  0  dac6_driver
Xln43  dn4   0     lp47  ln47  avdd  0  dac6_driver
Xln44  dn4   0     lp48  ln48  avdd  0  dac6_driver

.control
tran 10p 72n
let half = v(avdd)[0] / 2
let low  = v(avdd)[0] / 10

* the higher of the two outputs, which must never fall to the switches' off level
let both1 = (v(dp1) + v(dn1) + abs(v(dp1) - v(dn1))) / 2
let both4 = (v(dp4) + v(dn4) + abs(v(dp4) - v(dn4))) / 2

* ============================================================================
* A to DP and DN
* ============================================================================

meas tran t_dpr1 trig v(a1) val=$&half rise=1 targ v(dp1) val=$&half rise=1 td=5n
meas tran t_dnf1 trig v(a1) val=$&half rise=1 targ v(dn1) val=$&half fall=1 td=5n
meas tran t_dpf1 trig v(a1) val=$&half fall=1 targ v(dp1) val=$&half fall=1 td=15n
meas tran t_dnr1 trig v(a1) val=$&half fall=1 targ v(dn1) val=$&half rise=1 td=15n
meas tran t_dpr4 trig v(a4) val=$&half rise=1 targ v(dp4) val=$&half rise=1 td=5n
meas tran t_dnf4 trig v(a4) val=$&half rise=1 targ v(dn4) val=$&half fall=1 td=5n
meas tran t_dpf4 trig v(a4) val=$&half fall=1 targ v(dp4) val=$&half fall=1 td=15n
meas tran t_dnr4 trig v(a4) val=$&half fall=1 targ v(dn4) val=$&half rise=1 td=15n

let a_dp_rise_1load_ns = t_dpr1 * 1e9
let a_dn_fall_1load_ns = t_dnf1 * 1e9
let a_dp_fall_1load_ns = t_dpf1 * 1e9
let a_dn_rise_1load_ns = t_dnr1 * 1e9
let a_dp_rise_4load_ns = t_dpr4 * 1e9
let a_dn_fall_4load_ns = t_dnf4 * 1e9
let a_dp_fall_4load_ns = t_dpf4 * 1e9
let a_dn_rise_4load_ns = t_dnr4 * 1e9
print a_dp_rise_1load_ns a_dn_fall_1load_ns a_dp_fall_1load_ns a_dn_rise_1load_ns
print a_dp_rise_4load_ns a_dn_fall_4load_ns a_dp_fall_4load_ns a_dn_rise_4load_ns

* ============================================================================
* Both outputs over each A transition
* ============================================================================

meas tran lo_r1 min both1 from=5n to=15n
meas tran lo_f1 min both1 from=15n to=25n
meas tran lo_r4 min both4 from=5n to=15n
meas tran lo_f4 min both4 from=15n to=25n

let dpdn_least_a_rise_1load_v = lo_r1
let dpdn_least_a_fall_1load_v = lo_f1
let dpdn_least_a_rise_4load_v = lo_r4
let dpdn_least_a_fall_4load_v = lo_f4
print dpdn_least_a_rise_1load_v dpdn_least_a_fall_1load_v
print dpdn_least_a_rise_4load_v dpdn_least_a_fall_4load_v

* ============================================================================
* Power-down
* ============================================================================

* PD rising to both outputs under a tenth of AVDD, once with A low and once
* with A high; PD falling to the released output at half of AVDD
meas tran pdr1_a0 when v(pd1)=$&half rise=1
meas tran pdr1_a1 when v(pd1)=$&half rise=2
meas tran pdf1_a0 when v(pd1)=$&half fall=1
meas tran pdf1_a1 when v(pd1)=$&half fall=2
meas tran off1_a0 when both1=$&low fall=1 td=25n
meas tran off1_a1 when both1=$&low fall=1 td=50n
meas tran on1_a0  when v(dn1)=$&half rise=1 td=40n
meas tran on1_a1  when v(dp1)=$&half rise=1 td=65n
meas tran pdr4_a0 when v(pd4)=$&half rise=1
meas tran pdr4_a1 when v(pd4)=$&half rise=2
meas tran pdf4_a0 when v(pd4)=$&half fall=1
meas tran pdf4_a1 when v(pd4)=$&half fall=2
meas tran off4_a0 when both4=$&low fall=1 td=25n
meas tran off4_a1 when both4=$&low fall=1 td=50n
meas tran on4_a0  when v(dn4)=$&half rise=1 td=40n
meas tran on4_a1  when v(dp4)=$&half rise=1 td=65n

let pd_off_a_low_1load_ns   = (off1_a0 - pdr1_a0) * 1e9
let pd_off_a_high_1load_ns  = (off1_a1 - pdr1_a1) * 1e9
let pd_on_a_low_1load_ns    = (on1_a0 - pdf1_a0) * 1e9
let pd_on_a_high_1load_ns   = (on1_a1 - pdf1_a1) * 1e9
let pd_off_a_low_4load_ns   = (off4_a0 - pdr4_a0) * 1e9
let pd_off_a_high_4load_ns  = (off4_a1 - pdr4_a1) * 1e9
let pd_on_a_low_4load_ns    = (on4_a0 - pdf4_a0) * 1e9
let pd_on_a_high_4load_ns   = (on4_a1 - pdf4_a1) * 1e9
print pd_off_a_low_1load_ns pd_off_a_high_1load_ns pd_on_a_low_1load_ns pd_on_a_high_1load_ns
print pd_off_a_low_4load_ns pd_off_a_high_4load_ns pd_on_a_low_4load_ns pd_on_a_high_4load_ns

* The higher output under PD, from 4 ns after the PD source's edge, while A
* toggles, to PD falling at the pin. The window starts after the outputs have
* fallen, so that it holds only what A couples through.
meas tran hi1_a0 max both1 from=29n to=$&pdf1_a0
meas tran hi1_a1 max both1 from=54n to=$&pdf1_a1
meas tran hi4_a0 max both4 from=29n to=$&pdf4_a0
meas tran hi4_a1 max both4 from=54n to=$&pdf4_a1

let dpdn_greatest_pd_1load_v = (hi1_a0 + hi1_a1 + abs(hi1_a0 - hi1_a1)) / 2
let dpdn_greatest_pd_4load_v = (hi4_a0 + hi4_a1 + abs(hi4_a0 - hi4_a1)) / 2
print dpdn_greatest_pd_1load_v dpdn_greatest_pd_4load_v
.endc

.end
