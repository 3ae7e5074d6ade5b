dac6 logic cells: input capacitance of every input pin at both rails
* ----------------------------------------------------------------------------
* cap.sp                input capacitance of the logic cells' pins
* ----------------------------------------------------------------------------

* benches/logic_char.py supplies the models, the temperature, vdd, dvdd and
* the extracted cells

* Each pin is read on its own copy of the cell, held at VSS in one copy and at
* its supply in the other, with a 1 V AC source at 1 MHz on the pin. The
* figure is the mean of the two, because the gate capacitance moves with the
* channel under it. Outputs are left open, so no load's Miller charge counts.
Vavdd  avdd  0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vhigh  high  0     {vdd}

* ============================================================================
* Inverter, buffer, NAND and NOR
* ============================================================================

Vinv0  inv0  0  DC 0      AC 1
Vinv1  inv1  0  DC {vdd}  AC 1
Xinv0  inv0  yinv0  avdd  0  dac6_inv
Xinv1  inv1  yinv1  avdd  0  dac6_inv

Vbuf0  buf0  0  DC 0      AC 1
Vbuf1  buf1  0  DC {vdd}  AC 1
Xbuf0  buf0  ybuf0  avdd  0  dac6_buf
Xbuf1  buf1  ybuf1  avdd  0  dac6_buf

* the other input of the NAND high and of the NOR low, so that the pin switches the output
Vnda0  nda0  0  DC 0      AC 1
Vnda1  nda1  0  DC {vdd}  AC 1
Vndb0  ndb0  0  DC 0      AC 1
Vndb1  ndb1  0  DC {vdd}  AC 1
Xnda0  nda0  high  ynda0  avdd  0  dac6_nand2
Xnda1  nda1  high  ynda1  avdd  0  dac6_nand2
Xndb0  high  ndb0  yndb0  avdd  0  dac6_nand2
Xndb1  high  ndb1  yndb1  avdd  0  dac6_nand2

Vnra0  nra0  0  DC 0      AC 1
Vnra1  nra1  0  DC {vdd}  AC 1
Vnrb0  nrb0  0  DC 0      AC 1
Vnrb1  nrb1  0  DC {vdd}  AC 1
Xnra0  nra0  0     ynra0  avdd  0  dac6_nor2
Xnra1  nra1  0     ynra1  avdd  0  dac6_nor2
Xnrb0  0     nrb0  ynrb0  avdd  0  dac6_nor2
Xnrb1  0     nrb1  ynrb1  avdd  0  dac6_nor2

* ============================================================================
* Flip-flop, driver and receiver
* ============================================================================

* D read with CLK low, the master open; CLK read with D low
Vffd0  ffd0  0  DC 0      AC 1
Vffd1  ffd1  0  DC {vdd}  AC 1
Vffc0  ffc0  0  DC 0      AC 1
Vffc1  ffc1  0  DC {vdd}  AC 1
Xffd0  ffd0  0     qffd0  qbffd0  avdd  0  dac6_dff
Xffd1  ffd1  0     qffd1  qbffd1  avdd  0  dac6_dff
Xffc0  0     ffc0  qffc0  qbffc0  avdd  0  dac6_dff
Xffc1  0     ffc1  qffc1  qbffc1  avdd  0  dac6_dff

* A read with PD low; PD read with A low
Vdra0  dra0  0  DC 0      AC 1
Vdra1  dra1  0  DC {vdd}  AC 1
Vdrp0  drp0  0  DC 0      AC 1
Vdrp1  drp1  0  DC {vdd}  AC 1
Xdra0  dra0  0     dpdra0  dndra0  avdd  0  dac6_driver
Xdra1  dra1  0     dpdra1  dndra1  avdd  0  dac6_driver
Xdrp0  0     drp0  dpdrp0  dndrp0  avdd  0  dac6_driver
Xdrp1  0     drp1  dpdrp1  dndrp1  avdd  0  dac6_driver

* the receiver's input swings to DVDD
Vrx0   rx0   0  DC 0       AC 1
Vrx1   rx1   0  DC {dvdd}  AC 1
Xrx0   rx0   yrx0  dvdd  avdd  0  dac6_rx
Xrx1   rx1   yrx1  dvdd  avdd  0  dac6_rx

.control
ac lin 1 1meg 1meg

* C = -Im(I) / (2 pi f) of a source that feeds its pin, in fF
let scale = -1e15 / (2 * pi * 1e6)
let cin_inv_a_ff     = scale * (imag(i(vinv0)) + imag(i(vinv1))) / 2
let cin_buf_a_ff     = scale * (imag(i(vbuf0)) + imag(i(vbuf1))) / 2
let cin_nand2_a_ff   = scale * (imag(i(vnda0)) + imag(i(vnda1))) / 2
let cin_nand2_b_ff   = scale * (imag(i(vndb0)) + imag(i(vndb1))) / 2
let cin_nor2_a_ff    = scale * (imag(i(vnra0)) + imag(i(vnra1))) / 2
let cin_nor2_b_ff    = scale * (imag(i(vnrb0)) + imag(i(vnrb1))) / 2
let cin_dff_d_ff     = scale * (imag(i(vffd0)) + imag(i(vffd1))) / 2
let cin_dff_clk_ff   = scale * (imag(i(vffc0)) + imag(i(vffc1))) / 2
let cin_driver_a_ff  = scale * (imag(i(vdra0)) + imag(i(vdra1))) / 2
let cin_driver_pd_ff = scale * (imag(i(vdrp0)) + imag(i(vdrp1))) / 2
let cin_rx_a_ff      = scale * (imag(i(vrx0)) + imag(i(vrx1))) / 2
print cin_inv_a_ff cin_buf_a_ff cin_nand2_a_ff cin_nand2_b_ff cin_nor2_a_ff cin_nor2_b_ff
print cin_dff_d_ff cin_dff_clk_ff cin_driver_a_ff cin_driver_pd_ff cin_rx_a_ff
.endc

.end
