logic_char test: a measure that finds no crossing
* ----------------------------------------------------------------------------
* logic_measure.sp      a failed measure and its figure
* ----------------------------------------------------------------------------

Vavdd  avdd  0  {vdd}
Vin    in    0  PULSE(0 {vdd} 1n 100p 100p 5n 20n)
Rload  in    0  1k

.control
tran 10p 10n
let twice = 2 * v(avdd)[0]
meas tran crossing when v(in)=$&twice rise=1
let crossing_ns = crossing * 1e9
print crossing_ns
.endc

.end
