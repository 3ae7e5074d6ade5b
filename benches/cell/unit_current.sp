dac6_unit collector current at a forced base
* ----------------------------------------------------------------------------
* unit_current.sp       collector current of dac6_unit at a forced base
* ----------------------------------------------------------------------------

.include models.inc
.include dac6_unit.spice

.param vbase = 1.1
.param vcoll = 1.5
.temp 27

VB   b 0 {vbase}
VC   c 0 {vcoll}
XDUT c b 0 dac6_unit

.control
op
let ic_ua = -i(vc) * 1e6
let ib_na = -i(vb) * 1e9
let ve_v  = v(xdut.e)
print ic_ua ib_na ve_v
.endc
.end
