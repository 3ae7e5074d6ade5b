# Sizing of the dac6 unit current source

## 1. Design

The unit is a group of M separate npn13G2 (Nx = 1) with joined emitters, returned to VSS through a chain of rppd segments. `kutsize cell` sizes it from the mismatch laws of tests/cases/fit_sg13g2.json alone. The current error of a unit follows the BJT mirror relation of Component Matching Issues, section "Mismatch Effects in BJT Current Mirrors", with gm = IC / VT of the whole group.

dIC/IC = dIS/IS / (1 + gm R / alphaF) + (gm R / alphaF) / (1 + gm R / alphaF) x (dalphaF/alphaF - dR/R)

R is taken as large as the headroom allows, with the emitter current times R at most 0.4 V at typ. The resistance per um of body and the head resistance of an rppd segment come from one nominal ngspice run of the kit at typ. The chain uses the fewest segments that lie across the candidate's own tile between its two VSS straps, and the tile grows wider with M. M is then the smallest even count at which the resistor term is at least 1.25 times the IS term, with the IS term at the upper end of its fitted interval and the resistor term at the lower end, and at which the predicted sigma(I)/I is at least a factor of 2 under the requirement. The dR/R of the chain is that of one segment's body, scaled by the body's share of the chain's resistance and divided by the square root of the segment count, because the heads carry no mismatch.

The command below is `make cell`, and `make prove` adds the agreement proof of section 4.

```
kutsize cell --bits 6 --split 3u3b --lsb 20u --inl 0.5 --yield 0.95
```

It writes build/reports/dac6_unit.json with every printed figure and its unit, the inputs and the fit file's kit version. It also writes build/reports/dac6_bias.json, the report of the drawn bias block that the wake-up prediction of section 9 reads. `--emitters M` fixes M, and the report then says whether M meets both rules. `--dnl` (0.3 LSB by default), `--dominance` (1.25) and `--margin` (2) set the other limits.

## 2. Requirement

The required sigma(I)/I of a unit follows from a Monte Carlo of 20,000 arrays with a fixed seed, in which the unit currents are drawn once and scaled, so the yield falls steadily with sigma and a bisection finds the limit. INL and DNL are taken against the endpoint line, with the seven unary cells of 8 units switched as a thermometer and the binary cells of 4, 2 and 1 units. The three figures of the table below come from `make cell` at commit 88684fa.

| Requirement at 95% yield | sigma(I)/I |
|---|---|
| closed form 0.5 LSB / (z sqrt(2^N)), z = 1.96, INL 0.5 LSB | 3.19% |
| Monte Carlo, INL 0.5 LSB | 4.71% |
| Monte Carlo, INL 0.5 LSB and DNL 0.3 LSB (used) | 2.95% |

The closed form is about 1.48 times stricter than the Monte Carlo on INL alone, because its sqrt(2^N) is twice the spread of the INL at the middle code. With DNL included, the limit is set by the seven steps at which a unary cell of 8 units replaces the binary cells of 7 units (codes 8, 16, up to 56), each of which holds the worst DNL in about an equal share of the samples.

## 3. Chosen unit

The chosen unit is M = 4 on two rppd segments of 0.5 um x 19.39 um, as given in the table below (`make cell` at commit 88684fa).

| Figure | Value |
|---|---|
| R at typ | 19.97 kohm |
| emitter current times R at typ | 0.400 V |
| gm R | 15.44 |
| IS term | 0.310% |
| alphaF term | 3e-9 |
| resistor term | 0.439% |
| predicted sigma(I)/I | 0.5375% |
| resistor term over IS term, nominal and at the fit's bounds | 1.42 and 1.31 |
| required sigma over predicted | 5.5 |
| device area, four npn13G2 outlines and two rppd segments | 248 um2 |

The candidates are listed in the next table, each with the largest R that fits its own tile. M = 2, the M of the first dac6_unit tile (four segments of 9.42 um, 19.69 kohm), has equal IS and resistor terms, and its ratio at the fit's bounds is 0.93, so the resistor term does not dominate there. The tile is now drawn for M = 4 (doc/dac6_cells.md).

| M | R | rppd | IS term | Resistor term | Ratio | At the bounds | sigma(I)/I | Area |
|---|---|---|---|---|---|---|---|---|
| 2 | 19.96 kohm | 4 x 9.55 um | 0.438% | 0.439% | 1.00 | 0.93 | 0.620% | 156 um2 |
| 4 | 19.97 kohm | 2 x 19.39 um | 0.310% | 0.439% | 1.42 | 1.31 | 0.537% | 248 um2 |
| 6 | 19.97 kohm | 1 x 39.05 um | 0.253% | 0.440% | 1.74 | 1.61 | 0.507% | 342 um2 |
| 8 | 19.97 kohm | 1 x 39.05 um | 0.219% | 0.440% | 2.01 | 1.86 | 0.491% | 437 um2 |

## 4. Agreement proof

`make prove` simulates 16 units at the chosen M and at M = 2 with the kit's mismatch sections, over 200 fixed seeds each, with every base on one VB that gives 20 uA at typ and every collector 0.25 V above it. From one operating point per seed it reads each device's IC and IB and each unit's emitter voltage, and derives each unit's dIS/IS, dalphaF/alphaF and dR/R against the run's mean. The printed sigma, which comes from the fit coefficients alone, must lie within 25% of the simulated sigma, and the RMS residual between the predicted and the simulated dIC/IC of every sample must be under 25% of the simulated sigma. The results of `make prove` at commit 88684fa are given in the table below.

| M | Samples | Printed | Simulated | Sigma ratio | RMS residual | Residual ratio |
|---|---|---|---|---|---|---|
| 2 | 3200 | 0.620% | 0.616% | 0.007 | 0.021% | 0.034 |
| 4 | 3200 | 0.537% | 0.515% | 0.044 | 0.011% | 0.021 |

A fit file with Arsh, Aw or the IS coefficient B doubled prints a sigma that misses the simulated one by more than 25% at both M (tests/test_cell.py). The two planted predictor bugs of signoff/dac6.toml are caught by `signoff run`: dropping the factor 1/(1 + gm R / alphaF) gives a sigma ratio of 8.8 at M = 4 (the fault's command run on a copy with the patch applied, at commit b224f8e), and flipping the sign of dR/R leaves the printed sigma alone and fails on the residual.

## 5. MOS comparison and switch check

For comparison, an sg13_lv_nmos unit of the same current and sigma is sized with the relation of section "Mismatch Effects in MOSFET Current Mirrors", dID/ID = dbeta/beta - 2 dVt / (VGS - Vt), at an overdrive of 0.3 V, which keeps 0.1 V between VDSsat and the 0.4 V that the npn13G2 unit gives to its degeneration. It comes to W = 5.60 um and L = 4.22 um, a gate area of 23.6 um2 against the 248 um2 of the npn13G2 unit, with 0.537% predicted, and its Vt term is 95% of its variance. A Monte Carlo of 16 units sized the same way for 0.54% (5.57 um x 4.20 um) over 25 seeds gives 0.564% against 0.540% predicted (tests/test_cell_mos.py).

The off switch of each cell is checked with the offset expression of section "Input Offset Voltage of Source-Coupled MOS Pair" at 4 sigma, with the gates at VSS and at AVDD = 3.0 V, at the hot corner's ff models and 125 C. The beta law of sg13_hv_nmos is rejected by its chi-square, so the check takes the larger of the law's upper bound and the measured sigma at L = 0.5 um (0.84%). The 4-sigma offset is 8.4 mV for the 8-unit cell and 21.4 mV for the 1-unit cell (tests/test_cell_mos.py), and the off current is at most 3.8e-25 LSB, 22.4 decades under 0.01 LSB. The subthreshold expression omits the drain junction, and the model itself gives 1.9e-7 LSB for the 8-unit switch with its gate at -0.5 V, which is still 4.7 decades under the limit.

## 6. Corners and crossings

`kutsize cell` runs benches/cell/switch_margin.sp with the chosen unit at the four corners of the specification and at the six crossings that the pin ranges allow, all taken from one table in kutsize/kit.py. The bench holds the DAC's bias chain (IREF into the reference cascode, the follower onto VB, the cascode replica for VCAS) with every cell at full scale on its own units. The crossings are listed in the table below.

| Crossing | MOS | HBT, RES, CAP | AVDD | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 3.0 V | -40 C |
| fast_hot_low | ff | bcs | 3.0 V | 125 C |
| ss_bcs_cold, ss_bcs_hot | ss | bcs | 3.0 V | -40 C, 125 C |
| ff_wcs_cold, ff_wcs_hot | ff | wcs | 3.6 V | -40 C, 125 C |

A VCE at or above 1.5 V, or a VDS - VDSsat at or under zero, makes the command exit non-zero at a corner of the specification, and is printed as a failing crossing otherwise. None fails at commit 88684fa.

## 7. VCE and headroom

The worst VCE of any npn13G2 at full scale is 1.051 V, in a unit at the ff_wcs_cold crossing, 0.449 V under the 1.5 V rows and 0.549 V under the model's vce_max of 1.6 V, with the base current forward there (6.6 nA per device). The reference device, under its own cascode, reaches 1.038 V at slow_cold. Among the specification's corners the worst is 1.043 V at fast. The base current is forward at every corner and crossing, from 2.0 nA to 19.4 nA per device. These figures and the ones below come from `make cell` at commit 88684fa.

The least VDS - VDSsat of each device and AVDD - VCAS are given in the table below, each with the corner where it occurs.

| Device | Least margin | Where |
|---|---|---|
| cell cascode | 0.304 V | slow_cold |
| switch, either one on | 0.447 V | fast_hot_low |
| reference cascode | 0.266 V | hot |
| follower (assumed 20 um x 0.45 um) | 1.658 V | slow_cold |
| AVDD - VCAS | 0.500 V | slow_cold |

The reference cascode has the least margin of any device, because CREF sits one follower VGS above VB, and the follower's VGS is lowest at hot.

From the working tree of issue 15 on, the bench's VB sink carries the drawn block's XMNs current at each corner (60.0 uA to 62.0 uA, section 9) in place of the assumed 20 uA. The larger sink raises the follower's VGS, so the reference cascode's least margin rises to 0.352 V at hot, and the least margin of any device becomes the cell cascode's 0.304 V at slow_cold (`make cell` on the working tree of issue 15).

## 8. Base node

The small-signal capacitance of VB sets the VB pole, and the charge that takes VB from VSS to its final value is drawn through the follower during wake-up. Both are taken from one unit of the chosen size in ngspice, with its collector 0.25 V above the base: the capacitance from Im(Y) / omega at 1 MHz with VB at its loop value, and the charge by integrating the base current while VB ramps from VSS in 1 ns, less the DC base current. The wiring share of a tile is the Metal2 base rail across it, with the area and perimeter capacitance of Magic's typical extraction variant for the kit. The array has 64 tiles on VB (63 units and the reference), because the dummies' bases are on VSS. The figures are given in the table below.

| Corner | Small-signal capacitance | Per tile, device + wiring | Charge from VSS | Per tile, device + wiring |
|---|---|---|---|---|
| typ | 0.641 pF | 7.94 + 2.07 fF | 1.099 pC | 14.88 + 2.29 fC |
| slow | 0.710 pF | 9.03 + 2.07 fF | 1.090 pC | 14.89 + 2.15 fC |

The emitter degeneration divides the base-emitter terms by 1 + gm R, so one npn13G2 at 18 uA on a 19.96 kohm chain shows 2.02 fF, against 2.01 fF from its model card (tests/test_cell_corners.py). tests/test_cell_corners.py also compares the prediction for the drawn dac6_unit tile with the nine tiles of dac6_unit_abut as extracted by `signoff extract`, and the two agree within 2% on capacitance and 9% on charge at typ and slow (89.9 fF against 91.3 fF, and 155.6 fC against 169.4 fC at typ, at commit 88684fa). The charge differs mostly by the 1 fF of base-emitter wiring coupling per tile that the rail estimate leaves out.

## 9. Wake-up

When PD falls after a long power-down, IREF starts and charges the mirror nodes of dac6_bias (IREF, NB, PG, PG2, NB2) in about 15 ns. The one-shot (13 rppd segments into a 20 um x 20 um cmim, three inverters and a NAND) holds PB low for 40 ns to 67 ns. During the pulse XMPre joins CREF to CR2, the CREF of a replica loop of four units, so that the replica's drive XMPp (80 uA) and IREF's copy XMPref (20 uA) charge CREF together, and the follower XMF takes VB up from AVDD behind it. VCAS is driven at the same time from VCB, the diode-connected replica XMCb, through XMPvc, with XMPb's current of about 260 uA. At the end of the pulse the replica and the VCAS path are switched off, and the output steps by the replica's residual error and the charge that the switches inject. The reference loop removes the step with the time constant tau = C_CREF / G, where G is the loop's admittance at CREF. The array's base charge of section 8 is not part of the pre-charge, because the follower draws it from AVDD.

`kutsize cell` characterises the schematic named by `--bias` (cells/dac6_bias.spice by default) on the committed core schematic (dac6_core and the cells it uses) at every corner and crossing of section 6. Every DP is at AVDD and every DN at VSS, each output has 250 ohm to AVDD, 20 uA flows into IREF and PD is low. Each corner takes three ngspice runs, which are given in the table below.

| Run | Analyses |
|---|---|
| normal state | operating point, AC at CREF (100 kHz to 10 GHz), AC at VCAS, AC at VB with CREF held in AC by 1 F |
| pulse held on | operating point, AC at CREF |
| wake-up | 100 ns transient from power-down, PD falling at 1 ns |

The two static runs use a copy of the schematic in which the one-shot's capacitor XCd is replaced by a DC source from RCN to VSS, at AVDD for the normal state and at 0 V to hold the pulse on. At DC RCN follows PDB at AVDD, so the normal state is unchanged, and Newton's method fails at 125 C and 3.0 V with the cmim in place. The dummy tiles are left empty, because every terminal of theirs is on VSS and their floating internal nodes give singular matrices at 125 C. Each capacitance is Im(Y) / omega at 1 MHz, far under the VB pole. At CREF this low-frequency value is the one that sets the loop's dominant pole, because it already contains the share that the VB pole takes off. The values are written with their units to build/reports/dac6_bias.json together with the schematic's digest, and the prediction reads them back from there. A missing, garbled or stale report stops the command, and so does a missing `--bias` file. The values and their sources are listed in the table below.

| Value | Source |
|---|---|
| C_CREF, VB and VCAS capacitance | AC runs in the normal state, both sides of each node |
| C joined, G joined | AC at CREF with the pulse held on (CREF and CR2 joined) |
| G, follower gain, output per volt of CREF, VB pole | AC at CREF, the pole where v(vb) / v(cref) lags by 45 degrees |
| cmim on VB | the schematic's cap_cmim instances on VB (none, so 0 pF) |
| sink, follower gm, VCAS replica, IREF copy | XMNs, XMF, XMPc and XMPref in the normal operating point |
| VCAS path drive, pre-charge drive | XMPb and XMPp with the pulse held on |
| R, VT | emitter voltage over emitter current of the core's reference unit, and kT/q at the corner |
| residual error | full scale with the pulse held on against the normal state, in LSB |
| start | PD's fall to XMPp reaching 90% of its drive, in the transient |
| pulse end | PD's fall to PB's rise through AVDD / 2, in the transient |
| injection, edge | the output's largest excursion within 5 ns after PBL has risen to 90% of AVDD, less its error 1 ns before the pulse ends, and that excursion's time after PB's rise |

Gm = 1 / (R + VT / I) times the follower gain must agree with G within 15%, and it agrees within 1% at every corner. The prediction at each corner then takes the steps below, with all times counted from PD's fall and S the output's change in LSB per volt of CREF.

1. Pre-charge: t_pre = start + C_joined x V_CREF / (I_XMPp + I_XMPref), and VCAS: t_VCAS = start + C_VCAS x V_VCAS / I_XMPb, each at its held-pulse voltage.
2. First entry into the band during the pulse: t_in = max(t_pre + tau_j (ln(I / (G_j dV)) - 1), t_VCAS), with tau_j = C_joined / G_j and dV = (0.5 LSB - |residual|) / S. The term in brackets counts only where it is positive.
3. Step at the pulse end: residual + injection, less what is left of the pre-charge's own settling then.
4. If both t_pre and t_VCAS end within the pulse, the output entered its band at t_in, and the step stays within 0.5 LSB, the wake-up time is t_in. If either condition on the band fails, it is the pulse end plus the edge plus tau ln(|step| / 0.5 LSB). If the pulse ends first, IREF's copy alone charges the rest of CREF and XMPc the rest of VCAS, and the wake-up time is the later of the two, with the loop's settling added to CREF's.

The measured values of `make cell` on the working tree of issue 15 (cells/dac6_bias.spice of digest sha256:8eb4c686be162e71) are given in the table below.

| Corner | C_CREF | G | tau | C VCAS | Sink | Pre-charge | VCAS path | Pulse | Start | Residual | Injection |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 238 fF | 39.9 uS | 5.97 ns | 639 fF | 60.9 uA | 80.0 uA | 261 uA | 51.0 ns | 15.6 ns | +0.01 LSB | -0.27 LSB |
| slow | 259 fF | 34.5 uS | 7.51 ns | 644 fF | 60.4 uA | 79.5 uA | 247 uA | 66.5 ns | 17.3 ns | -0.26 LSB | -0.34 LSB |
| fast | 217 fF | 45.6 uS | 4.76 ns | 636 fF | 61.5 uA | 80.3 uA | 269 uA | 40.1 ns | 14.2 ns | +0.03 LSB | -0.17 LSB |
| hot | 213 fF | 41.8 uS | 5.09 ns | 645 fF | 60.5 uA | 80.4 uA | 287 uA | 43.7 ns | 16.5 ns | +0.15 LSB | -0.43 LSB |
| slow_cold | 262 fF | 37.7 uS | 6.96 ns | 636 fF | 61.3 uA | 79.3 uA | 226 uA | 60.0 ns | 15.2 ns | -0.15 LSB | +0.11 LSB |
| fast_hot_low | 214 fF | 41.7 uS | 5.12 ns | 664 fF | 60.4 uA | 80.0 uA | 279 uA | 44.3 ns | 16.5 ns | +0.12 LSB | -0.37 LSB |
| ss_bcs_cold | 218 fF | 45.3 uS | 4.81 ns | 634 fF | 60.9 uA | 79.4 uA | 233 uA | 41.1 ns | 15.2 ns | -0.04 LSB | +0.06 LSB |
| ss_bcs_hot | 214 fF | 41.5 uS | 5.14 ns | 644 fF | 60.0 uA | 79.7 uA | 254 uA | 45.6 ns | 17.3 ns | +0.07 LSB | -0.44 LSB |
| ff_wcs_cold | 262 fF | 37.8 uS | 6.93 ns | 639 fF | 62.0 uA | 80.3 uA | 268 uA | 58.8 ns | 14.2 ns | -0.05 LSB | -0.25 LSB |
| ff_wcs_hot | 259 fF | 34.7 uS | 7.46 ns | 646 fF | 60.9 uA | 80.4 uA | 285 uA | 64.0 ns | 16.5 ns | -0.14 LSB | -0.47 LSB |

The capacitance on VB is 539 fF to 686 fF, of which the array's base takes the share of section 8, and there is no cmim on VB. The VB pole lies 6.9 to 15.1 times above the loop's crossover G / (2 pi C_CREF), so the drawn sink of about 60 uA keeps the ratio above 4 at every corner. The predicted wake-up times of the same run are given in the table below, next to the wake-up transient of the same schematic, whose first and last entry into the band are taken against the output at the run's end.

| Corner | Pre-charge | In band | Step | Pulse end | Predicted wake-up | Set by | Transient, first entry | Transient, last entry |
|---|---|---|---|---|---|---|---|---|
| typ | 20.4 ns | 29.1 ns | -0.25 LSB | 51.4 ns | 29.1 ns | charge-up | 26.8 ns | 51.8 ns |
| slow | 22.4 ns | 35.3 ns | -0.59 LSB | 67.0 ns | 70.3 ns | pulse end | 31.9 ns | 70.3 ns |
| fast | 18.6 ns | 25.6 ns | -0.15 LSB | 40.4 ns | 25.6 ns | charge-up | 23.9 ns | 40.8 ns |
| hot | 19.9 ns | 29.8 ns | -0.28 LSB | 44.1 ns | 29.8 ns | charge-up | 27.8 ns | 44.6 ns |
| slow_cold | 21.4 ns | 31.4 ns | -0.03 LSB | 60.4 ns | 31.4 ns | charge-up | 29.4 ns | 60.8 ns |
| fast_hot_low | 20.0 ns | 28.7 ns | -0.26 LSB | 44.7 ns | 28.7 ns | charge-up | 25.5 ns | 45.2 ns |
| ss_bcs_cold | 20.0 ns | 27.0 ns | +0.02 LSB | 41.5 ns | 27.0 ns | charge-up | 24.1 ns | 41.9 ns |
| ss_bcs_hot | 21.1 ns | 29.9 ns | -0.37 LSB | 46.2 ns | 29.9 ns | charge-up | 27.1 ns | 46.7 ns |
| ff_wcs_cold | 19.9 ns | 29.4 ns | -0.30 LSB | 59.0 ns | 29.4 ns | charge-up | 29.1 ns | 59.4 ns |
| ff_wcs_hot | 21.1 ns | 33.6 ns | -0.61 LSB | 64.3 ns | 67.3 ns | pulse end | 33.3 ns | 67.3 ns |

The worst prediction is 70.3 ns at slow, against the 200 ns row. Where the step at the pulse end leaves the band, the pulse end sets the wake-up time, and the prediction lies close to the schematic transient's last entry. Elsewhere the output stays in its band through the step and the charge-up sets the time, against the transient's first entry. The bias bench on the extracted cells (doc/dac6_bias.md, section 5) gives 70.7 ns at typ, 91.4 ns at slow, 47.9 ns at fast and 49.8 ns at hot, longer than the schematic's, because the extracted wiring slows the pulse's start and the combined loop has not settled when the pulse ends. The row bias_wake_prediction of signoff/dac6.toml holds the bench's wake-up to the prediction within 0.75 to 1.25 at every corner, and it misses at every corner: 70.7 ns against 29.1 ns at typ (2.43), 91.4 ns against 70.3 ns at slow (1.30), 47.9 ns against 25.6 ns at fast (1.87) and 49.8 ns against 29.8 ns at hot (1.67), from the whole `signoff run` of .ci/run at commit bf24ba2. The row is a stretch row, because the locked pending list holds no row for it, and the miss stands as kutsize:miss:wake_prediction.

The schematic's transient also shows a glitch of +2.0 LSB to +3.3 LSB, under 1 ns long, while PB, PL and PBL switch at the pulse end, and it sets the transient's last entry at every corner where the step stays in the band. The prediction leaves this glitch out, because the wake-up bench loads each output with 1 pF. Note also that C_VCAS is the small-signal capacitance, in which the cascodes' sources follow their gates. VCAS takes more charge than that from VSS, and the transient reaches 95% of VCAS 4 ns to 8 ns after t_VCAS, which is still before or within 2 ns of the output's first entry into its band.
