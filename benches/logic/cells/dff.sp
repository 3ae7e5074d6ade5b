dac6_dff timing: clock-to-Q, capture of a pattern, setup and hold by bisection
* ----------------------------------------------------------------------------
* dff.sp                dac6_dff clock-to-Q, setup and hold
* ----------------------------------------------------------------------------

* benches/logic_char.py supplies the models, the temperature, vdd and the extracted cells

* ============================================================================
* Supply, clock and data
* ============================================================================

Vavdd  avdd  0  {vdd}

* Every time below is at the sources. The figures are taken at the cell's own
* pins, after a dac6_buf on CLK and on D, so that both edges are realistic.
.param period=5n slope=0.1n

* source offsets of the four searched D edges
.param setup_rise=0 setup_fall=0 hold_rise=0 hold_fall=0

* D is the pattern and the search events, each 0 V until its start time, so
* that a start of 1 s takes it out of a run
.param pattern_at=0 events_at=1

Vclk   clk_in  0  PULSE(0 {vdd} {period/2} {slope} {slope} {period/2-slope} {period})

* D is made of ramps in a B source, because a PWL source puts a breakpoint
* at every searched edge and ngspice stopped with a timestep too small where
* one fell just past a time point (setup_fall at 0.125 ns, 2 ps steps). The
* ramps set no breakpoints.
*
* Pattern 0110010110, a bit for each edge, D moved half a period before it.
* Search events, each from Q at the opposite value and each followed by an
* edge with D settled, so that Q always switches and no measure can fail:
*   edge 1  setup, D rises before it          edge 2  Q to 1
*   edge 3  setup, D falls before it          edge 4  Q to 0
*   edge 5  hold, captures 1, D falls after   edge 6  Q to 1
*   edge 7  hold, captures 0, D rises after   edge 8  Q to 0
.func ramp(start) {min(max((time - start) / slope, 0), 1)}
Bdata  d_in  0  V = vdd * (
+   ramp(pattern_at+1*period)               - ramp(pattern_at+3*period)
+ + ramp(pattern_at+5*period)               - ramp(pattern_at+6*period)
+ + ramp(pattern_at+7*period)               - ramp(pattern_at+9*period)
+ + ramp(events_at+1.5*period-setup_rise)   - ramp(events_at+3.5*period-setup_fall)
+ + ramp(events_at+5*period)                - ramp(events_at+5.5*period+hold_fall)
+ + ramp(events_at+6*period)                - ramp(events_at+7*period)
+ + ramp(events_at+7.5*period+hold_rise)    - ramp(events_at+8*period))

* ============================================================================
* Flip-flop and loads
* ============================================================================

Xclock   clk_in  clk  avdd  0  dac6_buf
Xdata    d_in    d    avdd  0  dac6_buf
Xdut     d  clk  q  qb  avdd  0  dac6_dff

* Q and QB each drive the A input of a dac6_driver, the cell that follows the
* flip-flop in the DAC, with PD low
Xload_q   q   0  dp_q   dn_q   avdd  0  dac6_driver
Xload_qb  qb  0  dp_qb  dn_qb  avdd  0  dac6_driver

* the log would list every node at the start of each of the 15 runs
.option noinit

.control
set filetype=binary
save v(avdd) v(clk) v(d) v(q) v(qb)

* ============================================================================
* Search settings
* ============================================================================

* Entries are setup rise, setup fall, hold rise and hold fall, each a window
* of source offsets. An event passes when Q crosses AVDD/2 after the CLK
* pin's crossing no more than 10% later than in the pattern run, and Q and QB
* hold the captured value (beyond 90% and 10% of AVDD) 0.4 periods after the
* edge. The low end of a window must fail and the high end pass. The bracket
* is halved steps times and must end narrower than the resolution.
let steps      = 12
let resolution = 1e-12
let pushout    = 1.1
let low        = 0 * vector(4)
let high       = 0 * vector(4)
let low[0]     = -0.5e-9
let high[0]    = 1.5e-9
let low[1]     = -0.5e-9
let high[1]    = 1.5e-9
let low[2]     = -1e-9
let high[2]    = 1e-9
let low[3]     = -1e-9
let high[3]    = 1e-9

* a run that stops more than a step short of its end voids every search
let pattern_stop = 50e-9
let events_stop  = 45e-9
let broken       = 0

* ============================================================================
* Pattern run
* ============================================================================

* the measures of every run go to measures.log, to keep the figures alone in the log
tran 10p $&pattern_stop
let reached = time[length(time) - 1]
meas tran supply find v(avdd) at=1n > measures.log
let half = supply / 2
meas tran clk_1 when v(clk)=$&half rise=2 >> measures.log
meas tran clk_2 when v(clk)=$&half rise=3 >> measures.log
meas tran clk_3 when v(clk)=$&half rise=4 >> measures.log
let cycle = clk_2 - clk_1
meas tran q_rise when v(q)=$&half rise=1 td=$&clk_1 >> measures.log
meas tran qb_fall when v(qb)=$&half fall=1 td=$&clk_1 >> measures.log
meas tran q_fall when v(q)=$&half fall=1 td=$&clk_3 >> measures.log
meas tran qb_rise when v(qb)=$&half rise=1 td=$&clk_3 >> measures.log

* Captures at the ten edges. D at the pin must hold the pattern's bit at
* the edge, so that a stimulus stuck at one level counts as errors.
compose pattern values 0 1 1 0 0 1 0 1 1 0
let errors = 0
let edge = 0
while edge lt 10
  let count = edge + 1
  meas tran clk_at when v(clk)=$&half rise=$&count >> measures.log
  let check = clk_at + 0.4 * cycle
  meas tran d_at find v(d) at=$&clk_at >> measures.log
  meas tran q_at find v(q) at=$&check >> measures.log
  meas tran qb_at find v(qb) at=$&check >> measures.log
  let bit    = pattern[edge]
  let one    = bit and (d_at gt 0.9 * supply) and (q_at gt 0.9 * supply) and (qb_at lt 0.1 * supply)
  let zero   = (not bit) and (d_at lt 0.1 * supply) and (q_at lt 0.1 * supply) and (qb_at gt 0.9 * supply)
  let errors = errors + 1 - one - zero
  let edge   = edge + 1
end
write dff_pattern.raw v(clk) v(d) v(q) v(qb)

set run = $curplot
setplot const
let broken    = broken or ({$run}.reached lt pattern_stop - 10e-12)
let supply    = {$run}.supply
let half      = {$run}.half
let cycle     = {$run}.cycle
let q_rise_s  = {$run}.q_rise - {$run}.clk_1
let q_fall_s  = {$run}.q_fall - {$run}.clk_3
let qb_rise_s = {$run}.qb_rise - {$run}.clk_3
let qb_fall_s = {$run}.qb_fall - {$run}.clk_1
let errors    = {$run}.errors
destroy $run

let clk_q_rise_ns = q_rise_s * 1e9
let clk_q_fall_ns = q_fall_s * 1e9
let qb_rise_ns    = qb_rise_s * 1e9
let qb_fall_ns    = qb_fall_s * 1e9
echo "clk_q_rise_ns = $&clk_q_rise_ns"
echo "clk_q_fall_ns = $&clk_q_fall_ns"
echo "qb_rise_ns = $&qb_rise_ns"
echo "qb_fall_ns = $&qb_fall_ns"
echo "dff_function_errors = $&errors"

* settled clock-to-Q of each event, by the edge that Q makes
let settled    = 0 * vector(4)
let settled[0] = q_rise_s
let settled[1] = q_fall_s
let settled[2] = q_fall_s
let settled[3] = q_rise_s

* ============================================================================
* Bisection, the four searches in each run
* ============================================================================

alterparam pattern_at = 1
alterparam events_at = 0
let lo      = low
let hi      = high
let lo_pass = 0 * vector(4)
let hi_pass = 0 * vector(4)
let found   = 0 * vector(4)

* run 0 tries the low ends, run 1 the high ends, and each later run the middles
let trial = low
let index = 0
while index lt steps + 2
  if index eq 1
    let trial = high
  end
  if index gt 1
    let trial = (lo + hi) / 2
  end
  let value = trial[0]
  alterparam setup_rise = $&value
  let value = trial[1]
  alterparam setup_fall = $&value
  let value = trial[2]
  alterparam hold_rise = $&value
  let value = trial[3]
  alterparam hold_fall = $&value
  reset
  tran 10p $&events_stop
  let reached = time[length(time) - 1]

  meas tran clk_1 when v(clk)=$&half rise=2 >> measures.log
  meas tran clk_3 when v(clk)=$&half rise=4 >> measures.log
  meas tran clk_5 when v(clk)=$&half rise=6 >> measures.log
  meas tran clk_7 when v(clk)=$&half rise=8 >> measures.log
  meas tran d_1 when v(d)=$&half rise=1 >> measures.log
  meas tran d_3 when v(d)=$&half fall=1 >> measures.log
  meas tran d_5 when v(d)=$&half fall=2 >> measures.log
  meas tran d_7 when v(d)=$&half rise=4 >> measures.log
  meas tran q_1 when v(q)=$&half rise=1 td=$&clk_1 >> measures.log
  meas tran q_3 when v(q)=$&half fall=1 td=$&clk_3 >> measures.log
  meas tran q_5 when v(q)=$&half rise=1 td=$&clk_5 >> measures.log
  meas tran q_7 when v(q)=$&half fall=1 td=$&clk_7 >> measures.log
  let check_1 = clk_1 + 0.4 * cycle
  let check_3 = clk_3 + 0.4 * cycle
  let check_5 = clk_5 + 0.4 * cycle
  let check_7 = clk_7 + 0.4 * cycle
  meas tran q_at_1 find v(q) at=$&check_1 >> measures.log
  meas tran q_at_3 find v(q) at=$&check_3 >> measures.log
  meas tran q_at_5 find v(q) at=$&check_5 >> measures.log
  meas tran q_at_7 find v(q) at=$&check_7 >> measures.log
  meas tran qb_at_1 find v(qb) at=$&check_1 >> measures.log
  meas tran qb_at_3 find v(qb) at=$&check_3 >> measures.log
  meas tran qb_at_5 find v(qb) at=$&check_5 >> measures.log
  meas tran qb_at_7 find v(qb) at=$&check_7 >> measures.log

  * delay, pin offset and captured value of each event
  let delay     = 0 * vector(4)
  let offset    = 0 * vector(4)
  let right     = 0 * vector(4)
  let delay[0]  = q_1 - clk_1
  let offset[0] = clk_1 - d_1
  let right[0]  = (q_at_1 gt 0.9 * supply) and (qb_at_1 lt 0.1 * supply)
  let delay[1]  = q_3 - clk_3
  let offset[1] = clk_3 - d_3
  let right[1]  = (q_at_3 lt 0.1 * supply) and (qb_at_3 gt 0.9 * supply)
  let delay[2]  = q_7 - clk_7
  let offset[2] = d_7 - clk_7
  let right[2]  = (q_at_7 lt 0.1 * supply) and (qb_at_7 gt 0.9 * supply)
  let delay[3]  = q_5 - clk_5
  let offset[3] = d_5 - clk_5
  let right[3]  = (q_at_5 gt 0.9 * supply) and (qb_at_5 lt 0.1 * supply)

  set run = $curplot
  setplot const
  let broken = broken or ({$run}.reached lt events_stop - 10e-12)
  let delay  = {$run}.delay
  let offset = {$run}.offset
  let pass   = (delay le pushout * settled) and {$run}.right
  destroy $run
  echo "run $&index: trial $&trial, pass $&pass" >> measures.log

  * a passing trial moves the high end, a failing one the low end
  if index eq 0
    let lo_pass = pass
  end
  if index eq 1
    let hi_pass = pass
    let found   = offset
  end
  if index gt 1
    let hi      = pass * trial + (1 - pass) * hi
    let lo      = pass * lo + (1 - pass) * trial
    let hi_pass = pass + (1 - pass) * hi_pass
    let lo_pass = pass * lo_pass
    let found   = pass * offset + (1 - pass) * found
  end
  let index = index + 1
end

let done      = index - 2
let converged = (lo_pass eq 0) and (hi_pass eq 1) and ((hi - lo) lt resolution) and not broken
let found_ns  = found * 1e9

* ============================================================================
* Figures
* ============================================================================

* worse of the two D edges
let setup_ns        = vecmax(found_ns[0,1])
let hold_ns         = vecmax(found_ns[2,3])
let setup_converged = converged[0] and converged[1]
let hold_converged  = converged[2] and converged[3]

let value = found_ns[0]
echo "setup_rise_ns = $&value"
let value = converged[0]
echo "setup_rise_converged = $&value"
echo "setup_rise_steps = $&done"
let value = found_ns[1]
echo "setup_fall_ns = $&value"
let value = converged[1]
echo "setup_fall_converged = $&value"
echo "setup_fall_steps = $&done"
let value = found_ns[2]
echo "hold_rise_ns = $&value"
let value = converged[2]
echo "hold_rise_converged = $&value"
echo "hold_rise_steps = $&done"
let value = found_ns[3]
echo "hold_fall_ns = $&value"
let value = converged[3]
echo "hold_fall_converged = $&value"
echo "hold_fall_steps = $&done"
echo "setup_ns = $&setup_ns"
echo "setup_converged = $&setup_converged"
echo "setup_steps = $&done"
echo "hold_ns = $&hold_ns"
echo "hold_converged = $&hold_converged"
echo "hold_steps = $&done"
.endc

.end
