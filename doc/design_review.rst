.. ---------------------------------------------------------------------------
.. design_review.rst     review findings of dac6 and their tests
.. ---------------------------------------------------------------------------

==================
dac6 design review
==================

This table follows every fault found in the plan of dac6 to its fix in the
design and to the test or run that must show the fix. A finding stays
open until that test exists.


1. Findings of the design review
================================

The design review of the plan reported eight findings, each shown with a
failing case. They are listed in the table below with the fix of each and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 16 8

   * - No.
     - Finding and failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Status
   * - 1
     - The reference npn13G2 had no cascode. Its collector took IREF and
       also drove the follower's gate, so its VCE was VBE plus the
       follower's VGS, 1.57 V to 1.82 V at typ and fast and 1.78 V at the
       slow, cold crossing, against the 1.5 V limit.
     - Blocks vce_static, vce_wake and vce_step.
     - The reference unit has its own copy of the cell cascode with its
       gate on VCAS. IREF and the follower's gate connect to the cascode's
       drain CREF, so the reference sits at VBE + 0.25 V like every unit.
     - The vce rows of the static, wake and step benches, with the
       reference device included. The cell report gives the reference VCE
       at every corner.
     - open
   * - 2
     - The static bench set each code with alter and an operating point.
       Every code passes a retiming flip-flop, and at DC one latch of a
       master-slave flip-flop is always holding, so Q did not follow D.
       The LSB came out as 0, and INL, DNL and full scale meant nothing.
     - Blocks inl, dnl, inl_nominal, dnl_nominal, full_scale and
       vce_static.
     - The static bench is a clocked transient with one code per CLK
       period. The 40 mismatch samples use a short form of 11 clocked
       states, with all 64 codes built by superposition. The short form
       must agree with the full bench at typ within 0.05 LSB.
     - The static and mismatch benches, and the project's test comparing
       the two forms.
     - open
   * - 3
     - The loop's transconductance was taken as 0.13 mS. A degenerated
       unit gives 1 / (R + VT / I) = 47 uS at 27 C (gm / (1 + gm R) is the
       same expression, so the error lay in its value). The time constant
       was therefore 42 ns to 62 ns instead of 15 ns, and wake-up took
       155 ns to 245 ns at slow. A fixed pre-charge level also starts
       0.1 V to 0.16 V away from the final value, because VB moves from
       0.96 V to 1.15 V over the corners.
     - Blocks wakeup at slow.
     - C_CREF is at most 0.7 pF and the follower's transconductance at
       least 0.5 mS. The pre-charge level comes from a replica unit that
       tracks VBE and I·R within 20 mV. If the faster loop meets 200 ns
       without pre-charge, the precharge_removed fault stands as a listed
       miss, and the loop is not slowed to catch it.
     - The wake bench at every corner, the predicted wake-up time of
       ``cell`` compared once with the wake bench at slow, and the
       precharge_removed fault.
     - open
   * - 4
     - The power-down budget assumed 7 nA per um of thin-oxide leakage. At
       the hot corner the kit gives 13.4 nA per um for sg13_lv_nmos and
       12 nA to 15 nA per um for sg13_lv_pmos, and a longer lv NMOS leaks
       more. With 50 um of DVDD inverters the inverters alone drew 600 nA
       to 750 nA, and the whole split came to 1020 nA to 1100 nA against
       the 1000 nA limit.
     - Blocks pd_current at hot.
     - The DVDD inverters are of minimum width, with the NMOS at minimum
       length and the PMOS at 0.5 um, or thick-oxide devices. Leakage is
       budgeted per device type and length, and the row is run with the
       inputs all low and all high.
     - The pd_current row at the hot corner with the inputs at 0 and
       at 1.
     - open
   * - 5
     - The headroom chain left out the body effect of the hv devices. With
       a switch threshold of 0.93 V at a source of 1.75 V, the cascode kept
       39 mV of VDS margin at slow and went into triode at the slow, cold
       crossing. VCAS came within 0.2 V of AVDD.
     - Cuts margin at every corner and breaks the cascode at a required
       crossing.
     - The collector offset is 0.25 V instead of 0.4 V, the switches are
       about 8 um wide per unit, and every cascode has a VDSsat of 0.2 V at
       most. The chain is recomputed with body effect and leaves the
       cascode 0.16 V of margin at the slow, cold crossing.
     - The cell report of VDS - VDSsat for every cascode, switch and bias
       device at every corner and crossing, and the crossings run. The
       switch-cell bench (tests/test_switch_margin.py) measures the
       cascode and both switches of dac6_switch at full current at typ,
       slow, fast and hot and at the slow, cold crossing.
     - partly covered by the switch-cell bench. The bias devices and the
       other crossings are open.
   * - 6
     - The reviewers reported a reversed base current of about -38 nA per
       npn13G2 at -40 C and 1.2 V. A run on the kit's models did not
       confirm it at that voltage, where the base current is still forward
       (3.6 nA to 6.9 nA at -40 C). With the bcs models it does reverse
       above about 1.5 V at -40 C, which concerns the uncascoded reference
       of finding 1 and any collector that rises in a transient.
     - Cuts margin.
     - Findings 1 and 5 hold every VCE at about 1.05 V or less. The VB
       sink of at least 20 uA, set by finding 3, can also take a reversed
       base current during a transient.
     - The vce rows, and full_scale and vce_static at the fast corner.
     - open
   * - 7
     - Halving M in every unit of one MSB cell with R unchanged, which is
       the fault as the specification gives it, shifts that cell by
       VT ln 2 / (I·R + VT), 0.31 LSB to 0.50 LSB. The INL against the
       endpoint line is then 0.27 LSB to 0.44 LSB, so the INL row does not
       catch it. The earlier patch removed whole units, which is a
       different fault.
     - Affects the required fault proof.
     - The patch halves M as stated. One entry targets inl_nominal and
       stands as a listed miss with its measured INL if it is not caught.
       A second entry targets dnl_nominal, which catches it. gm R is not
       lowered to make the INL entry pass.
     - The msb_halved_inl and msb_halved_dnl faults.
     - open
   * - 8
     - Signoff at 40 minutes on 8 cores becomes about 120 minutes on a
       2-core machine, twice the 60-minute CI limit. A 640 ns transient of
       the bare array took 137 s, so 44 full static runs would need about
       100 CPU minutes.
     - CI fails on 2 cores.
     - ``signoff run`` must finish in 15 minutes on 8 cores, measured from
       CI's own log. Extraction is capacitance only, the 40 samples use
       the short mismatch form, the stretch rows run at typ only, and each
       targeted row has one fault entry.
     - The timing in CI's log at every landing, and the bench times
       measured as soon as the top block exists.
     - open

Only finding 5 has part of its test in place. Every other test needs the
top block, the bias, the logic or the benches, none of which is built yet.
The unit-cell bench (tests/test_unit_current.py) compares the collector
current of dac6_unit at VB = 1.1 V and the typical corner with a hand
calculation. It supports the design point but closes no finding.


2. Second review of the plan
============================

A second review read the plan again, and nothing was simulated. Its four
cases are given in the table below with the part each concerns and the rule
it sets for that part. Every figure was recomputed by hand once.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 28 14

   * - No.
     - Case
     - Part
     - Rule for the part
     - Status
   * - 1
     - No corner runs the input receivers with AVDD high and DVDD low.
       The pin ranges allow AVDD at 3.6 V with DVDD at 1.08 V, but every
       corner moves both supplies together. In a ratioed cross-coupled
       shifter the NMOS, driven from DVDD, must overpower a PMOS driven
       from AVDD. With thresholds near 0.75 V the PMOS overdrive rises
       from 2.25 V to 2.85 V, which is (2.85 / 2.25)^2 = 1.6 times the
       current in square law, while the NMOS stays at 0.33 V. A shifter
       with a margin of 1.5 at slow is left at 1.5 / 1.6 = 0.94 and does
       not flip. Velocity saturation of the PMOS would lower the factor of
       1.6, so it is an upper estimate.
     - Input level shifters of dac6_logic, and the corner crossings.
     - The crossings include AVDD 3.6 V with DVDD 1.08 V and the reverse,
       AVDD 3.0 V with DVDD 1.32 V, with sf and fs MOS at -40 C and
       125 C. Every receiver is run there at 100 MHz.
     - not built yet; on the pending list under kutsize:crossings and
       kutsize:cell:dac6_logic
   * - 2
     - No setup or hold time is given for D, and the LSB path can race the
       clock. Take D changing 0.2 ns after the CLK edge, a clock tree of
       0.4 ns and a decoder of 0.5 ns. The LSB flip-flops see the new bits
       before their clock (0.2 ns against 0.4 ns), and the MSB flip-flops
       see them after it (0.7 ns). From 31 to 32 the cells then load the
       old MSBs (three cells on) with the new LSBs (all off), and the
       output holds code 24 for a whole period.
     - D receivers, thermometer decoder and retiming flip-flops of
       dac6_logic.
     - The datasheet states setup and hold times at the pins, with hold
       at most 0 ns. The D paths are delayed to match the CLK tree, and
       the static bench drives D at both limits at every corner.
     - not built yet; on the pending list under kutsize:cell:dac6_logic
   * - 3
     - Extraction with capacitance only hides the ground IR drop from
       every linearity row. An MSB cell returning 160 uA (8 x 20 uA)
       through 110 ohm that ``place`` miscounts lifts its emitter ground by
       17.6 mV. Each unit then loses 17.6 mV / 0.426 V = 4.1% of its
       current, with 0.426 V being I·R + VT. Over 8 units this is
       0.33 LSB, past the 0.3 LSB DNL limit, yet dnl_nominal sees none of
       it. The IR-drop cross-check against an operating point of a "c"
       extraction reads zero as well.
     - VSS and VB nets of dac6_array, the IR-drop report and its
       cross-check.
     - The VSS and VB nets of the array are extracted with resistance as
       well. The static bench runs once per corner on that netlist and is
       held to the INL and DNL limits, and the IR-drop cross-check uses
       the same netlist. These runs count against the CI time of
       finding 8.
     - not built yet; on the pending list under kutsize:report:ir_drop
       and kutsize:crosscheck:ir_drop. The block of three by three unit
       tiles, dac6_unit_abut, is already extracted with resistance
       (213 wire resistors), for the report still to be built. An rc
       extraction of one dac6_unit, run once outside CI, puts 20.9 ohm
       between the end of its last rppd segment and its VSS port, which
       is 0.42 mV at 20 uA. Magic extracts no resistance in the wires to
       an npn13G2, so the collector and base wires stay ideal.
   * - 4
     - The glitch row counts output delay as negative area, so it can pass
       a large glitch. At the 31 to 32 carry one LSB is a differential
       step of 2 x 20 uA x 250 ohm = 10 mV. With 1 ns of driver delay and
       a 0.3 ns output pole, a perfect DAC reads 10 mV x 1.3 ns = -13 pVs.
       An MSB cell that switches on 0.14 ns before the seven LSB units
       switch off holds the output at code 39, 7 LSB or 70 mV above its
       final value, and adds 70 mV x 0.14 ns = 9.8 pVs. The bench then
       prints about -3 pVs and passes a glitch five times the 2 pVs
       limit.
     - Glitch bench.
     - The glitch bench measures the 32 to 33 step in the same way,
       subtracts its area from that of the 31 to 32 step, and prints the
       absolute value. In this case it prints about 9.8 pVs, which fails.
     - not built yet; on the pending list under kutsize:bench:glitch


3. Review of the bias, logic and top plan
=========================================

A third review read the plan of the bias, the logic and the top block, and
ran 64 schematic units under a bias modelled on the cell bench with assumed
values (0.7 pF on CREF, 2 pF of cmim on VB, a 32 uA sink, code 63, 250 ohm
and 1 pF per side). Its four findings are given in the table below with the
fix that dac6_bias carries and the run or test of the bias that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - No.
     - Finding and failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Status
   * - 14
     - The wake-up budget left out VCAS. A replica fed 20 uA charges about
       1 mm of cascode gates to 90% only 47 ns to 59 ns after PD falls,
       and VB runs 26 mV (4.6 LSB) high at typ meanwhile. With an ideal
       CREF pre-charge the wake-up took 90 ns to 113 ns, and 110 ns to
       136 ns without it. The cell report's prediction was 20 ns to 45 ns
       short.
     - High.
     - VCAS has a path of its own during the pulse. A strong copy of the
       VCAS replica (XMCb, 208 um, fed about 260 uA through XMPb) holds
       the node VCB, and XMPvc joins VCB to VCAS while the pulse lasts.
       VCB follows the replica loop's CR2, which rises before CREF, so
       VCAS leads CREF and the reference cascode is never starved.
     - The bias bench's wake-up at every corner with the pre-charge
       transistor in place and removed (doc/dac6_bias.md, section 6), and
       the cell report's prediction against the bench at slow.
     - wake-up measured; see the pending list for the prediction
   * - 15
     - The pre-charge replica (npn13G2, rppd, follower) had no cascode,
       so its VCE was VBE plus the follower's VGS: 1.568 V at typ,
       1.585 V at fast and 1.778 V at the slow, cold crossing.
     - High.
     - The replica's four units (XQ1 to XQ4) sit under a diode-connected
       cascode XMCp whose gate is the replica's own CR2, so it needs no
       VCAS. Their collector sits one cascode VGS below CR2, at a VCE of
       0.66 V to 0.88 V during the pulse.
     - The bias bench's vce_wake_v and vce_replica_wake_v at every corner,
       and the crossings run of benches/bias/crossings.py; the rows
       bias_vce_static and bias_vce_wake count the replica.
     - closed on the bias bench
   * - 16
     - Nothing set the 0.25 V between VB and the collectors. A
       diode-connected cascode copy on a replica unit fed from an IREF
       mirror leaves the replica's collector between two nearly equal
       currents; a mirror ratio of 0.999, 1.000 or 1.001 gave VCAS of
       1.27 V, 1.86 V or 3.07 V at typ.
     - High.
     - A follower copy XMF2 puts VL one VGS below CREF, next to VB. The
       VCAS replica current (XMPc, 20 uA) runs through the rppd XRl
       (0.5 um x 24 um) from X down to VL, so X sits 0.25 V above VL, and
       the diode-connected replica cascode XMCr on X gives VCAS. Every
       node of the chain is a low impedance.
     - tests/test_bias_sensitivity.py moves the XMPc ratio by 1% either
       way on the extracted bias at typ: VCAS moves by 3.8 mV and the
       reference's VCE by 3.3 mV, under the test's 15 mV bounds. The bias
       bench gives every cascode's VDS - VDSsat at every corner.
     - closed
   * - 17
     - The sink rule (32 uA at hot) used the weak-inversion gm. An AC run
       gave the 20 um follower 0.43 mS at 32 uA and hot, so the VB pole
       sat only 2.85 to 3.93 times above the crossover.
     - Medium.
     - The follower is 24 um (six 4 um fingers) on a 60 uA sink mirrored
       from IREF, and VB carries no cmim. CREF carries a 12 um x 12 um
       cmim, 0.34 pF with its wiring, so the crossover is about 20 MHz.
       The follower's gm comes from the bench's operating point, and the
       VB pole from the AC run, where the CREF-to-VB transfer lags by
       45 degrees.
     - The rows bias_phase_margin (at least 60 degrees) and
       bias_pole_ratio (at least 4) on the bias bench at every corner,
       and the crossings run.
     - closed on the bias bench


4. Outside the review
=====================

Layout, LVS, extraction and the CI time of the whole DAC do not exist yet,
so no review covers them. The reference loop's phase margin is now simulated
on the extracted bias and core at every corner (doc/dac6_bias.md), where the
reviews had estimated it from the pole positions.
