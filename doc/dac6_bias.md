# dac6_bias: reference loop, VCAS, pre-charge and power-down

## 1. Design

dac6_bias closes the reference loop of dac6 around the reference unit that dac6_core holds, makes VCAS for every cascode of the core, powers everything down while PD is high, and brings the base node back quickly when PD falls. Every device is an sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim or npn13G2 drawn from the kit's PCells by kutsize/layout/bias.py, which also types out cells/dac6_bias.spice from the same device table. `make layout` draws it into build/gds/dac6_bias.gds.

IREF enters a cascoded diode stack (XMN0b over XMN0), so the IREF pin sits two VGS above VSS, 1.9 V to 2.1 V. Every bias current is a mirror of IREF. XMN1, cascoded by XMN1c so that it sees the diode's VDS, feeds 60 uA into the PMOS diode XMP0, and XMPref returns a 1:1 copy of IREF into CREF. The reference cascode of the core (dac6_cascode_1) sinks it into the reference unit. The source follower XMF (24 um, six 4 um fingers, L = 0.45 um) drives VB from CREF, and XMNs sinks 60 uA from VB. The loop's transconductance is that of a degenerated unit, Gm = 1 / (R + VT / I), about 47 uS at typ, and CREF is its dominant node, with a 12 um x 12 um cmim (XCc) and its wiring. VB carries no cmim. With the cascoded NMOS mirror the full-scale current lies within 0.7% of 63 x IREF at every corner of the schematic, and section 5 gives the extracted figures. Without the cascode, XMN1's VDS of 2.1 V to 2.4 V against the diode's 0.9 V made it 7.6% high at typ and 12% high at fast (design runs on the schematics, whose decks were not kept). IREF does not flow into CREF itself: the pre-charge replica needs a copy of IREF before VB exists, and a current that is taken from a replica unit on VB would not start.

VCAS sets every collector 0.25 V above VB. A follower copy XMF2 (gate CREF) puts VL one VGS below CREF, next to VB. XMPc feeds 20 uA into VCAS. That current runs down through the diode-connected replica cascode XMCr (16 um, the cascode of one unit) and through the rppd XRl (0.5 um x 24 um, about 12.5 kohm) from X to VL, so X sits 0.25 V above VL and VCAS one cascode VGS above X. XMNL sinks 40 uA from VL. Every node of this chain is a low impedance, so a 1% error in the ratio of XMPc moves VCAS by only 3.8 mV (section 8).

When PD falls after a long power-down, an inverter gives PDB, and a one-shot starts a pulse. The one-shot is 13 rppd segments (0.5 um x 19.39 um each, about 130 kohm in series) into a 20 um x 20 um cmim, three inverters and a NAND. The pulse PB (active low) lasts about 50 ns at typ. The one-shot's capacitor discharges through the same resistor chain while PD is high, so after a power-down of 60 ns or less the pulse is missing or only a few ns long, and the wake-up rests on the main loop alone. PB's inverted copy PL and the delayed copy PBL switch the helpers of the pulse on after PB, and off after PB at its end, so that the pass switches open before the sources behind them stop. During the pulse:

- the pre-charge transistor XMPre joins CREF to CR2, the CREF of a replica loop of four units (XQ1 to XQ4, drawn as dac6_unit tiles) that XMPp feeds 80 uA. The replica's units sit under a diode-connected cascode XMCp on CR2, so their VCE stays near VBE without waiting for VCAS, and their base VB2 has a follower XMFp and a 20 uA sink of its own. CREF and VB then charge with 100 uA in all, five times the current of IREF alone;
- XMPvc joins VCAS to VCB, a strong copy of the VCAS replica (XMCb, 208 um, fed about 260 uA by XMPb, with its own rppd XRb and the follower XMF3 on CR2). VCB follows CR2, which rises before CREF, so VCAS leads CREF and the reference cascode is never starved;
- a separate PMOS diode (XMP0b on PG2) and NMOS diode (XMN3 on NB2) carry the pulse's mirrors, so that the switching of the pulse's branches does not disturb PG and NB, which set CREF's current;
- the half-size dummies XMPd on CREF and XMPvd on VCAS, driven by PL, take back the channel charge that XMPre and XMPvc leave when they open.

While PD is high, XMD1 to XMD4, XMD7 and XMD8 pull VB, CREF, VCAS, IREF, NB and NB2 to VSS, and XMU1 and XMU2 pull PG and PG2 to AVDD, so every mirror is off. IREF is off as well, because the chip switches it together with PD. Whenever the pulse is off, in power-down too, the weak pull-downs XMK1 to XMK4 (0.5 um, L = 20 um), driven by PBL, hold the pulse's own nodes CR2, VB2, VCB and VLB at VSS, so that none of them floats. By estimate they empty CR2 and VCB over about 100 ns after the pass switches have opened, too slowly to kick CREF or VCAS.

## 2. Ports

The ports of dac6_bias are listed in the table below. Each is labelled on Metal4 at the bottom edge, on the spine of its net.

| Port | Direction | Function |
|---|---|---|
| IREF | input | 20 uA reference current, sourced into the pin while PD is low, with up to 1 pF on the pin |
| CREF | inout | drain of the core's reference cascode, the loop's dominant node |
| VB | output | base net of every unit of the core |
| VCAS | output | gate of every cascode of the core |
| PD | input | power-down, AVDD level, active high |
| AVDD | supply | 3.0 V to 3.6 V |
| VSS | ground | ground and substrate |

## 3. Devices

The main devices are listed in the table below, with L = 0.45 um unless given. The one-shot's logic, the pulse's switches and the power-down switches are in cells/dac6_bias.spice.

| Device | Kind | Size | Function |
|---|---|---|---|
| XMN0b, XMN0 | sg13_hv_nmos | 4 um, L = 1 um, each | IREF's diode stack |
| XMN1, XMN1c | sg13_hv_nmos | 12 um, L = 1 um, each | cascoded 3:1 copy into PG |
| XMP0, XMPref | sg13_hv_pmos | 12 um and 4 um, L = 1 um | PG diode and IREF's copy into CREF |
| XMF | sg13_hv_nmos | 24 um, 6 fingers | follower from CREF onto VB |
| XMNs | sg13_hv_nmos | 12 um, L = 1 um | 60 uA sink on VB |
| XCc | cap_cmim | 12 um x 12 um | capacitance on CREF |
| XMF2, XMNL | sg13_hv_nmos | 8 um; 8 um, L = 1 um | VL follower and its 40 uA sink |
| XRl | rppd | 0.5 um x 24 um | the 0.25 V from VL to X |
| XMCr, XMPc | sg13_hv_nmos, sg13_hv_pmos | 16 um; 4 um, L = 1 um | VCAS replica cascode and its 20 uA |
| XMCb, XRb, XMF3 | sg13_hv_nmos, rppd, sg13_hv_nmos | 208 um; 5 um x 24 um; 32 um | VCAS path during the pulse |
| XMPb, XMPbs, XMPvc | sg13_hv_pmos | 20 um, 40 um, 10 um | its drive, switch and pass switch |
| XQ1 to XQ4 | npn13G2, rppd | four dac6_unit | pre-charge replica |
| XMCp, XMFp | sg13_hv_nmos | 64 um; 7.6 um | replica cascode and follower |
| XMPp | sg13_hv_pmos | 16 um, L = 1 um | replica's 80 uA |
| XMPre | sg13_hv_pmos | 2 um | the pre-charge transistor |
| XRd1 to XRd13, XCd | rppd, cap_cmim | 0.5 um x 19.39 um each; 20 um x 20 um | one-shot delay |

## 4. Layout

The generator places the devices in rows of one kind, 116 um wide at most: small NMOS, small PMOS, PMOS mirrors, NMOS mirrors, the analogue NMOS, the resistors with both capacitors, and the four replica units. Every MOS gets its gate bar on Metal1 under its fingers, its even contact columns on a Metal2 bar and its odd ones on a Metal3 bar above them. A Metal4 stub rises from each terminal to a Metal5 track of its net in the channel above the row. A net that reaches more than one channel, and every port, has a Metal4 spine at the left of the block, which joins its tracks. Each MOS row has its ptap1 or ntap1 strip along its bottom (the ntap1 1 um wide for NBL.a), one ThickGateOx over the row and, for PMOS, one NWell. The outline is 149.9 um x 174.1 um.

The order of the tracks and spines matters. CREF's track in every channel, and its spine, lie between AVDD and VSS. The nets that set the bias's currents and levels (IREF, NB, D1, PG, VL, X, VCAS, VB and the pulse's mirror gates) come next, and the nets that switch at the pulse's edges come last, one spare pitch away. In the first draft the tracks were in alphabetical order, so CREF ran beside CR2 and D1B (23 fF and 8 fF of coupling) and the mirror gates beside the pulse's logic. When the pulse ended, PG rose by 65 mV and NB fell by 60 mV, and the output stepped by up to 32%. With the order above, CREF keeps 7.5 fF to switching nets and PG 3.0 fF, and the wake-up at typ fell from 101 ns to 71 ns.

The layout passes the kit's DRC decks and LVS in `signoff run`, and `make layout` measures LU.b (13.8 um of margin) and the wide-metal rules (0.005 um of margin on Mn.e) on it.

## 5. Figures per corner

The figures below come from `signoff sim signoff/dac6.toml bias` on the extracted dac6_bias and dac6_core, run on the tree committed with this document. The bench (benches/bias/bench.sp, with benches/bias/post.py) drives every cell onto IOUTP, terminates each output with 250 ohm to AVDD and 1 pF to VSS, and feeds IREF 20 uA while PD is low and 0 A while it is high. It runs, in this order:

- the wake-up: PD falls at 100 ns with IREF, and the run lasts 1.15 us. The wake-up time is the last entry of IOUTP into 0.5 LSB of its value 1 us after PD falls, and the highest VCE of any npn13G2 over the run is taken from the collector and emitter of every device of both cells, the reference and the replica included;
- the static point, active, with every npn13G2's VCE and every cascode's VDS - VDSsat from ngspice's device tables. Newton's method does not converge on the extracted core under its bias with VCAS free, so a 1 GH inductor holds VCAS at DC to the value it settled to in the wake-up run and leaves it free in every AC run. Its DC current, under 1 nA at every corner, shows that the held point is the bias's own;
- the loop gain, with the loop opened at CREF between the core's cascode drain and the bias by Tian's method: a 0 V source in series and a 0 A source into the bias's side, both zero at DC, so the operating point and the loading on both sides stay those of the closed loop. One AC run drives each source, and T = (Tv Ti - 1) / (Tv + Ti + 2). The VB pole is where the CREF-to-VB transfer lags by 45 degrees, because its magnitude droops by about 2 dB below the pole from the units' emitter nodes, and C_CREF is the node's admittance a decade above the crossover;
- power-down: PD high, IREF off, the switch gates low.

| Figure | typ | slow | fast | hot |
|---|---|---|---|---|
| Full scale (mA) | 1.2612 | 1.2557 | 1.2661 | 1.2687 |
| Highest VCE, static (V) | 0.953 | 0.860 | 1.013 | 0.815 |
| Highest VCE, wake-up (V) | 1.320 | 1.270 | 1.301 | 1.264 |
| Replica VCE, wake-up (V) | 0.743 | 0.654 | 0.822 | 0.616 |
| Wake-up (ns) | 70.7 | 91.4 | 47.9 | 49.8 |
| Phase margin (deg) | 79.6 | 79.7 | 79.5 | 76.4 |
| Crossover (MHz) | 17.4 | 14.1 | 21.1 | 19.2 |
| VB pole over crossover | 7.55 | 6.92 | 8.07 | 5.65 |
| C_CREF (fF) | 372 | 395 | 350 | 358 |
| Follower gm (mS) | 0.427 | 0.342 | 0.515 | 0.345 |
| Least cascode VDS - VDSsat (V) | 0.511 | 0.426 | 0.494 | 0.353 |
| VCAS (V) | 2.266 | 2.260 | 2.219 | 1.948 |
| CREF (V) | 1.996 | 1.975 | 1.963 | 1.690 |
| VB (V) | 1.1085 | 1.0377 | 1.1440 | 0.9414 |
| IREF pin (V) | 2.035 | 2.137 | 1.916 | 1.887 |
| Supply current, active (uA) | 1545 | 1541 | 1550 | 1552 |
| Supply current, PD high (nA) | 1.0 | 4.3 | 1.1 | 31.5 |
| Predicted wake-up, kutsize cell (ns) | 29.1 | 70.3 | 25.6 | 29.8 |
| Wake-up over predicted | 2.43 | 1.30 | 1.87 | 1.67 |

The project's rows on these figures (signoff/dac6.toml) hold at every corner: full scale 1.134 mA to 1.386 mA, VCE under 1.5 V static and during wake-up, wake-up at most 200 ns with an ideal IREF step and no capacitance on the pin, a phase margin of at least 60 degrees, a VB pole at least four times the crossover, every cascode's VDS - VDSsat above 0, and at most 1000 nA with PD high. With 1 pF on the pin the wake-up fails the 200 ns row at typ. The wake-up figures follow a long power-down. After a PD high time of 30 ns or 60 ns the one-shot gives no pulse, and the wake-up is longer. The bench also prints its wake-up over kutsize cell's prediction at the same corner, and the row bias_wake_prediction asks for 0.75 to 1.25 at every corner. It misses at every corner, with 2.43 at typ, 1.30 at slow, 1.87 at fast and 1.67 at hot (the last row of the table, from the whole `signoff run` of .ci/run at commit bf24ba2). The row is a stretch row that gates nothing, because the locked pending list holds no row for it and `signoff lock` refuses one, so the miss stands as kutsize:miss:wake_prediction.

The crossover was checked against the hand figure Gm x follower gain / (2 pi C_CREF), with Gm = 1 / (R + VT / I), on the committed schematics at typ (tests/test_bias_loop.py): 26.5 MHz against 25.4 MHz. The pulse was checked against 13 x R_segment x C x ln 2 there too: 51.0 ns against 54.3 ns.

The headroom figures of `kutsize cell` come from a bench that holds the VCAS replica's source with an ideal source. The drawn bias moves them by 43 mV at most, as the table below gives (cell bench from `make cell` on the same tree; least of the cells' cascodes, the reference cascode, and the room between VCAS and AVDD).

| Corner | Cell cascode, cell bench | Cell cascode, bias | Reference cascode, cell bench | Reference cascode, bias | AVDD - VCAS, cell bench | AVDD - VCAS, bias |
|---|---|---|---|---|---|---|
| typ | 0.732 V | 0.735 V | 0.527 V | 0.511 V | 1.030 V | 1.034 V |
| slow | 0.451 V | 0.426 V | 0.535 V | 0.492 V | 0.770 V | 0.740 V |
| fast | 1.048 V | 1.075 V | 0.486 V | 0.494 V | 1.349 V | 1.381 V |
| hot | 1.203 V | 1.220 V | 0.352 V | 0.353 V | 1.631 V | 1.652 V |

The reference cascode at slow moved most, 43 mV down, and VCAS's room to AVDD at slow 30 mV down.

## 6. Wake-up with and without the pre-charge

The wake bench was run at every corner with the pre-charge transistor in place and with it removed. The removal is the patch tests/faults/precharge_removed.patch, applied to a copy of the tree, drawn again and extracted, never a switch in the product. The replica and the VCAS path still run during the pulse in the copy, so only CREF's pre-charge is missing. The figures are given in the table below (both from `signoff sim signoff/dac6.toml bias`, on this tree and on its patched copy).

| Corner | Wake-up with pre-charge | Without | Highest VCE with pre-charge | Without |
|---|---|---|---|---|
| typ | 70.7 ns | 91.4 ns | 1.320 V | 1.658 V |
| slow | 91.4 ns | run failed | 1.270 V | run failed |
| fast | 47.9 ns | 83.4 ns | 1.301 V | 1.655 V |
| hot | 49.8 ns | 75.3 ns | 1.264 V | 1.441 V |

Without the pre-charge CREF rises on IREF's copy alone, and VCAS, driven from the replica, reaches its level before CREF does. The collectors then stand at VCAS less a cascode VGS while the emitters are still low, so the VCE rises to 1.66 V at typ and fast, over the 1.5 V rows and the model's vce_max of 1.6 V. The pre-charge keeps CREF and VCAS together and the VCE at 1.32 V at most. The 200 ns row does not catch the removal, because the wake-up without the pre-charge is 75 ns to 91 ns, but the VCE rows do. At slow the run without the pre-charge stopped at 171.6 ns with a time step too small in a replica npn13G2, when the pulse ended, so its figures are missing.

The third review's runs of 64 schematic units, with an ideal pre-charge and VCAS fed 400 uA, gave 18 ns to 20 ns. The drawn bias on the extracted core takes 48 ns to 91 ns, because the combined loop of the pulse has not settled when the pulse ends at typ and slow, and the end of the pulse steps the output by a few LSB. The project's own row at 100 ns (wakeup_datasheet) would hold at every corner, but it is not added yet, because it asks for every corner under 80 ns first.

## 7. Crossings

`python3 -m benches.bias.crossings` runs the same bench once, outside CI, at the crossings of kutsize/kit.py, on the extracted cells and with the kit's corner sections as signoff loads them. Every figure is within the project's limits there, on this bench, whose switch gates stay on through PD. With the switch gates driven by dac6_logic, the wake-up at ff_wcs_cold fails the 1.5 V VCE row (kutsize:crossing:vce_wake_ff_wcs_cold). The figures are given in the table below (its run on the tree committed with this document, 72 s on 8 cores).

| Crossing | Full scale | Highest VCE, static | Highest VCE, wake-up | Replica VCE, wake-up | Wake-up | Phase margin | VB pole / crossover | Crossover | C_CREF | Least cascode margin | PD high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.2510 mA | 1.050 V | 1.321 V | 0.843 V | 87.6 ns | 82.2 deg | 9.59 | 15.5 MHz | 389 fF | 0.296 V | 0.9 nA |
| fast_hot_low | 1.2623 mA | 0.801 V | 1.164 V | 0.632 V | 52.1 ns | 76.6 deg | 5.69 | 19.0 MHz | 359 fF | 0.370 V | 27.5 nA |
| ss_bcs_cold | 1.2535 mA | 0.995 V | 1.223 V | 0.830 V | 54.1 ns | 79.6 deg | 7.87 | 20.8 MHz | 352 fF | 0.425 V | 0.9 nA |
| ss_bcs_hot | 1.2579 mA | 0.793 V | 1.183 V | 0.636 V | 54.8 ns | 76.5 deg | 5.55 | 18.9 MHz | 359 fF | 0.517 V | 4.3 nA |
| ff_wcs_cold | 1.2651 mA | 1.069 V | 1.369 V | 0.832 V | 86.4 ns | 81.7 deg | 9.82 | 15.7 MHz | 387 fF | 0.463 V | 1.1 nA |
| ff_wcs_hot | 1.2677 mA | 0.883 V | 1.379 V | 0.686 V | 87.8 ns | 79.4 deg | 7.04 | 14.3 MHz | 394 fF | 0.325 V | 31.5 nA |

The closest to a limit are the VB pole at 5.55 times the crossover at ss_bcs_hot, the cascode margin of 0.296 V at slow_cold, and the VCE of 1.379 V during wake-up at ff_wcs_hot.

## 8. Sensitivity of VCAS

tests/test_bias_sensitivity.py scales the fingers of XMPc in the extracted bias by 1.01 and 0.99, wakes the extracted bias on the extracted core from power-down at typ, and reads the settled end of the 1.2 us run, where VCAS still moves by under 0.1 mV over the last 100 steps. The figures are given in the table below (the test's run on the tree committed with this change).

| XMPc width | VCAS | VB | Reference VCE | Highest VCE | Least cascode VDS - VDSsat |
|---|---|---|---|---|---|
| 0.99 | 2.2624 V | 1.1085 V | 0.9439 V | 0.9497 V | 0.514 V |
| 1.00 | 2.2662 V | 1.1085 V | 0.9471 V | 0.9530 V | 0.511 V |
| 1.01 | 2.2700 V | 1.1085 V | 0.9504 V | 0.9563 V | 0.508 V |

VCAS moves 3.8 mV and the reference's VCE 3.3 mV for each 1% of the ratio. The test bounds both at 15 mV, which keeps every VCE more than 0.5 V under the 1.5 V limit and every cascode about 0.5 V in saturation.

## 9. What is not met

The open items of the bias are listed below. Each stands in signoff/pending or is named here with its reason.

- The bench's wake-up is 1.30 to 2.43 times kutsize cell's prediction from the drawn bias (section 5), against 0.75 to 1.25 at every corner. The row bias_wake_prediction judges it in `signoff run` as a stretch row, and the miss stands as kutsize:miss:wake_prediction. The waveforms of the typ and slow runs of that signoff run (wake.raw, read with the bias post script's reader, outside CI) show where the extracted cells part from the prediction's inputs. CREF and VCAS start to rise 22 ns after PD falls, against the 15.6 ns (typ) and 17.3 ns (slow) of the schematic, and C_CREF is 372 fF against 238 fF at typ. The output enters its band at 44 ns (typ) and 48 ns (slow), overshoots to +2.1 LSB and +2.0 LSB while VCAS rises 30 mV and 54 mV past its final value, and falls to -1.15 LSB (typ) and -1.6 LSB (slow) when the pulse ends, against a predicted step of -0.27 LSB and -0.34 LSB. The node that holds back the start was not traced, and neither a prediction characterised on the extracted bias nor a change of the pulse was tried. The prediction takes the pulse's end and the output's step there from the schematic, while on the extracted cells the combined loop has not settled when the pulse ends.
- The wake-up on the extracted cells, 48 ns to 91 ns, is two to three times that of the schematic (24 ns to 71 ns), so the datasheet's 100 ns row (wakeup_datasheet) is not added yet. That row is added only once the wake-up bench gives under 80 ns at every corner. The pulse is sized on the schematic; a longer pulse, or a replica whose level matches the reference's within 0.5 LSB, would let the loop settle inside it.
- The run without the pre-charge transistor stopped at slow with a time step too small in a replica npn13G2 at the pulse's end, and the same stop was seen once at fast on an earlier draft of the layout. The bench with the pre-charge ran at every corner on this tree.
- Newton's method does not converge on the extracted core under its bias with VCAS free, so the bench holds VCAS at DC with a 1 GH inductor at the value the wake-up run settled to. The held current is printed and stays under 1 nA.
- The pulse's mirrors (XMN2, XMP0b, XMP3, XMN3) draw 80 uA while the bias is active, of the bias's 280 uA, so that PG2 and NB2 are ready when the pulse starts.
- The crossings were run once outside CI (section 7); no row gates them.
- The wake-up holds 200 ns only with an ideal IREF step and no capacitance on the pin. With 1 pF on the pin, which the pin admits, the wake-up fails the 200 ns row at typ. The row stays open as dac6:spec:wakeup.
- The wake-up figures of section 5 follow a long power-down. The one-shot's capacitor discharges through its resistor chain while PD is high, so after a PD high time of 30 ns or 60 ns the one-shot gives no pulse, and the wake-up rests on the main loop alone and is longer. No bench of the project wakes the bias after a short power-down.
