dac6 bias on the core: static point, loop gain, wake-up and power-down
* ----------------------------------------------------------------------------
* bench.sp              dac6_bias with dac6_core, every cell on IOUTP
* ----------------------------------------------------------------------------

* signoff supplies the models, the temperature, vdd and the extracted cells;
* post.py reads this run's log, wake.raw and the cells it simulated

* ============================================================================
* Supply, PD and IREF
* ============================================================================

* The wake-up run starts in power-down, and PD falls at 100 ns with IREF
* switched on at the same time, as the chip's reference does. The control
* block then holds both in the active state for the operating point and the
* loop gain, and in power-down for the last operating point.
Vavdd  avdd  0     {vdd}
Vpd    pd    0     PWL(0 {vdd} 100n {vdd} 100.1n 0)
Iref   avdd  iref  PWL(0 0 100n 0 100.1n 20u)

* ============================================================================
* Bias and core
* ============================================================================

Xbias  iref  bref  vb  vcas  pd  avdd  0  dac6_bias

* The loop is opened at CREF for its gain by Tian's method: a 0 V source in
* series between the core's cascode drain (cref) and the bias's side (bref),
* and a 0 A source into bref. Both are zero at DC, so the operating point and
* the loading on both sides are those of the closed loop. One AC run drives
* the voltage source and one the current source; the control block combines
* them into the loop gain T.
Vloop  bref  cref  DC 0 AC 0
Iloop  0     bref  DC 0 AC 0

* Newton's method does not converge on the extracted core under its bias
* with VCAS free. A 1 GH inductor holds VCAS at DC to its own value at the end
* of the wake-up run, and leaves it free at every frequency of the loop gain
* (6e13 ohm at 10 kHz) and in the transient (under 3 fA after 1 us). Its DC
* current is printed, to show that the held point is the bias's own.
Lhold  vcas  vheld  1e9
Vheld  vheld 0     0

Xcore  outp outn vcas dp dn dp dn dp dn dp dn dp dn dp dn dp dn dp dn dp dn dp dn cref vb 0  dac6_core

* every cell on IOUTP
Vdp    dp    0     {vdd}
Vdn    dn    0     0

* ============================================================================
* Outputs, 250 ohm to AVDD and 1 pF to VSS on each side
* ============================================================================

Rp     avdd  outp  250
Cp     outp  0     1p
Rn     avdd  outn  250
Cn     outn  0     1p

* a start near the answer and a 1 Tohm shunt on every node keep the rppd inner
* nodes out of a singular first step; the shunt draws 1 pA per volt
.nodeset v(vb)=1.1 v(cref)=2.0 v(vcas)=2.3
.option rshunt=1e12

.control
set filetype=binary

* wake-up from power-down, saving only the output and the npn13G2 terminals,
* whose names post.py reads from the extracted cells; ngspice lowers the
* case of the deck's lines, so the project's path goes through setcs, which
* keeps it. post.py runs as a file here, in the run's folder, where it finds
* run.sp and cells.spice.
setcs project = "$ROOT"
set probes = ( `python3 $project/benches/bias/post.py --probes` )
save $probes avdd outp vcas vb cref bref
tran 0.5n 1.15u 0 2n
write wake.raw
echo "pd_fall_s = 1.001e-07"
save all
let supply   = v(avdd)[length(time) - 1]
let vcas_end = v(vcas)[length(time) - 1]
set supply   = "$&supply"
set vcas_end = "$&vcas_end"

* static point, active, with VCAS held at the value it settled to
alter @vpd[pwl]  = [ 0 0 1 0 ]
alter @iref[pwl] = [ 0 20u 1 20u ]
alter vheld dc   = $vcas_end
op
let full_scale    = (v(avdd) - v(outp)) / 250
let full_scale_ma = full_scale * 1000
let vb_v          = v(vb)
let cref_v        = v(cref)
let vcas_v        = v(vcas)
let iref_pin_v    = v(iref)
let iavdd_ua      = -i(vavdd) * 1e6
let vcas_hold_na  = i(lhold) * 1e9
print full_scale_ma vb_v cref_v vcas_v iref_pin_v iavdd_ua vcas_hold_na
echo "static devices"
show q : vbe vbc
show n : vds vdss gm
echo "end of static devices"

* loop gain: voltage injection, then current injection
alter vloop ac = 1
ac dec 40 1e4 1e10
alter vloop ac = 0
alter iloop ac = 1
ac dec 40 1e4 1e10
let tv    = -ac1.v(cref) / ac1.v(bref)
let ia    = i(vloop)
let ti    = ia / (1 - ia)
let loop  = (tv * ti - 1) / (tv + ti + 2)
let mag   = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover_hz when mag=0 fall=1
meas ac phase_at find phase at=$&crossover_hz
let phase_margin_deg = 180 + phase_at

* The follower's pole, CREF to VB loaded as in the closed loop, is where its
* phase lags by 45 degrees. Its magnitude droops about 2 dB below the pole,
* from the units' emitter nodes, so a -3 dB point would land far too low.
let follower      = ac1.v(vb) / ac1.v(bref)
let follower_lag  = 180 / pi * cph(follower)
let follower_gain = mag(follower[0])
meas ac vb_pole_hz when follower_lag=-45 fall=1
let pole_ratio = vb_pole_hz / crossover_hz

* CREF's capacitance, from the node's admittance a decade above the crossover
let above = crossover_hz * 10
let admittance = imag(1 / v(bref)) / (2 * pi * frequency)
meas ac c_cref_f find admittance at=$&above
let loop_dc = real(loop[0])
print loop_dc phase_margin_deg pole_ratio follower_gain

* power-down: PD high, IREF off, the switch gates low and VCAS held at 0 V
alter @vpd[pwl]  = [ 0 $supply 1 $supply ]
alter @iref[pwl] = [ 0 0 1 0 ]
alter vdp dc     = 0
alter vheld dc   = 0
op
let ipd_na = -i(vavdd) * 1e9
print ipd_na
.endc

.end
