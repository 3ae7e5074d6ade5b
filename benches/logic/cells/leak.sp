dac6 logic cells: supply current with every input low and every input high
* ----------------------------------------------------------------------------
* leak.sp               static supply current of each logic cell
* ----------------------------------------------------------------------------

* Each cell has its own supply sources, so that its current is read alone.
* The combinational cells are read at an operating point; the flip-flop is
* read at the end of a transient, after a rising CLK edge has set its state.
Vlow   low   0     0
Vhigh  high  0     {vdd}
Vdlow  dlow  0     0
Vdhigh dhigh 0     {dvdd}

* ============================================================================
* Combinational cells
* ============================================================================

Vinv0  sinv0  0  {vdd}
Vinv1  sinv1  0  {vdd}
Xinv0  low   yinv0  sinv0  0  dac6_inv
Xinv1  high  yinv1  sinv1  0  dac6_inv

Vbuf0  sbuf0  0  {vdd}
Vbuf1  sbuf1  0  {vdd}
Xbuf0  low   ybuf0  sbuf0  0  dac6_buf
Xbuf1  high  ybuf1  sbuf1  0  dac6_buf

Vnand0 snand0 0  {vdd}
Vnand1 snand1 0  {vdd}
Xnand0 low   low   ynand0  snand0  0  dac6_nand2
Xnand1 high  high  ynand1  snand1  0  dac6_nand2

Vnor0  snor0  0  {vdd}
Vnor1  snor1  0  {vdd}
Xnor0  low   low   ynor0  snor0  0  dac6_nor2
Xnor1  high  high  ynor1  snor1  0  dac6_nor2

* driver: A and PD both low, both high, and PD high with A low, the other
* state that a driver holds in power-down
Vdrv0  sdrv0  0  {vdd}
Vdrv1  sdrv1  0  {vdd}
Vdrv2  sdrv2  0  {vdd}
Xdrv0  low   low   dpdrv0  dndrv0  sdrv0  0  dac6_driver
Xdrv1  high  high  dpdrv1  dndrv1  sdrv1  0  dac6_driver
Xdrv2  low   high  dpdrv2  dndrv2  sdrv2  0  dac6_driver

* receiver: A at 0 V and at DVDD, AVDD and DVDD read apart
Vrxa0  srxa0  0  {vdd}
Vrxd0  srxd0  0  {dvdd}
Vrxa1  srxa1  0  {vdd}
Vrxd1  srxd1  0  {dvdd}
Xrx0   dlow   yrx0  srxd0  srxa0  0  dac6_rx
Xrx1   dhigh  yrx1  srxd1  srxa1  0  dac6_rx

* ============================================================================
* Flip-flop
* ============================================================================

* CLK rises at 5 ns on both; the low copy has D low and CLK back low at
* 15 ns, the high copy has D high from 2 ns and CLK held high
Vdff0  sdff0  0  {vdd}
Vdff1  sdff1  0  {vdd}
Vd0    d0     0  0
Vc0    c0     0  PWL(0 0  5n 0  5.1n {vdd}  15n {vdd}  15.1n 0)
Vd1    d1     0  PWL(0 0  2n 0  2.1n {vdd})
Vc1    c1     0  PWL(0 0  5n 0  5.1n {vdd})
Xdff0  d0  c0  qdff0  qbdff0  sdff0  0  dac6_dff
Xdff1  d1  c1  qdff1  qbdff1  sdff1  0  dac6_dff

.control
op
let inv_low_na         = -i(vinv0) * 1e9
let inv_high_na        = -i(vinv1) * 1e9
let buf_low_na         = -i(vbuf0) * 1e9
let buf_high_na        = -i(vbuf1) * 1e9
let nand2_low_na       = -i(vnand0) * 1e9
let nand2_high_na      = -i(vnand1) * 1e9
let nor2_low_na        = -i(vnor0) * 1e9
let nor2_high_na       = -i(vnor1) * 1e9
let driver_low_na      = -i(vdrv0) * 1e9
let driver_high_na     = -i(vdrv1) * 1e9
let driver_pd_a_low_na = -i(vdrv2) * 1e9
let rx_low_avdd_na     = -i(vrxa0) * 1e9
let rx_low_dvdd_na     = -i(vrxd0) * 1e9
let rx_high_avdd_na    = -i(vrxa1) * 1e9
let rx_high_dvdd_na    = -i(vrxd1) * 1e9
print inv_low_na inv_high_na buf_low_na buf_high_na nand2_low_na nand2_high_na
print nor2_low_na nor2_high_na driver_low_na driver_high_na driver_pd_a_low_na
print rx_low_avdd_na rx_low_dvdd_na rx_high_avdd_na rx_high_dvdd_na

* Trapezoidal integration rings on the supply current by hundreds of nA, so
* the hold runs with Gear's method for 20 us in steps of up to 1 us. In a run
* at typ the inverters' currents at its end agreed with the operating point's
* within 0.01%.
* Q is printed with the current, to show the state that it was read in.
option method=gear
tran 1n 20u 0 1u
let last = length(time) - 1
let dff_low_q_v        = v(qdff0)[last]
let dff_high_q_v       = v(qdff1)[last]
let dff_low_na         = -i(vdff0)[last] * 1e9
let dff_high_na        = -i(vdff1)[last] * 1e9
print dff_low_q_v dff_high_q_v dff_low_na dff_high_na
.endc

.end
