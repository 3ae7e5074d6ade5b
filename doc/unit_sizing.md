# Sizing of the dac6 unit current source

## 1. Design

The unit is a group of M separate npn13G2 (Nx = 1) with joined emitters, returned to VSS through a chain of rppd segments. `kutsize cell` sizes it from the mismatch laws of tests/cases/fit_sg13g2.json alone. The current error of a unit follows the BJT mirror relation of Component Matching Issues, section "Mismatch Effects in BJT Current Mirrors", with gm = IC / VT of the whole group.

dIC/IC = dIS/IS / (1 + gm R / alphaF) + (gm R / alphaF) / (1 + gm R / alphaF) x (dalphaF/alphaF - dR/R)

R is taken as large as the headroom allows, with the emitter current times R at most 0.4 V at typ. The resistance per um of body and the head resistance of an rppd segment come from one nominal ngspice run of the kit at typ. The chain uses the fewest segments that lie across the candidate's own tile between its two VSS straps, and the tile grows wider with M. M is then the smallest even count at which the resistor term is at least 1.25 times the IS term, with the IS term at the upper end of its fitted interval and the resistor term at the lower end, and at which the predicted sigma(I)/I is at least a factor of 2 under the requirement. The dR/R of the chain is that of one segment's body, scaled by the body's share of the chain's resistance and divided by the square root of the segment count, because the heads carry no mismatch.

The command below is `make cell`, and `make prove` adds the agreement proof of section 4.

```
kutsize cell --bits 6 --split 3u3b --lsb 20u --inl 0.5 --yield 0.95
```

It writes build/reports/dac6_unit.json with every printed figure and its unit, the inputs and the fit file's kit version. `--emitters M` fixes M, and the report then says whether M meets both rules. `--dnl` (0.3 LSB by default), `--dominance` (1.25) and `--margin` (2) set the other limits.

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

## 8. Base node

The small-signal capacitance of VB sets the VB pole, and the charge that pre-charge must deliver to take VB from VSS to its final value sets the pre-charge time. Both are taken from one unit of the chosen size in ngspice, with its collector 0.25 V above the base: the capacitance from Im(Y) / omega at 1 MHz with VB at its loop value, and the charge by integrating the base current while VB ramps from VSS in 1 ns, less the DC base current. The wiring share of a tile is the Metal2 base rail across it, with the area and perimeter capacitance of Magic's typical extraction variant for the kit. The array has 64 tiles on VB (63 units and the reference), because the dummies' bases are on VSS. The figures are given in the table below.

| Corner | Small-signal capacitance | Per tile, device + wiring | Charge from VSS | Per tile, device + wiring |
|---|---|---|---|---|
| typ | 0.641 pF | 7.94 + 2.07 fF | 1.099 pC | 14.88 + 2.29 fC |
| slow | 0.710 pF | 9.03 + 2.07 fF | 1.090 pC | 14.89 + 2.15 fC |

The emitter degeneration divides the base-emitter terms by 1 + gm R, so one npn13G2 at 18 uA on a 19.96 kohm chain shows 2.02 fF, against 2.01 fF from its model card (tests/test_cell_corners.py). tests/test_cell_corners.py also compares the prediction for the drawn dac6_unit tile with the nine tiles of dac6_unit_abut as extracted by `signoff extract`, and the two agree within 2% on capacitance and 9% on charge at typ and slow (89.9 fF against 91.3 fF, and 155.6 fC against 169.4 fC at typ, at commit 88684fa). The charge differs mostly by the 1 fF of base-emitter wiring coupling per tile that the rail estimate leaves out.

## 9. Wake-up

The wake-up time after PD falls is predicted in three steps: a pre-charge pulse of 40 ns, then the loop settling from the replica's 20 mV error to the VB error that moves the output by 0.5 LSB, with a time constant C_CREF / Gm and Gm = 1 / (R + VT / I), and then the output pole of 0.3 ns for ln(126) time constants. R and VT are those of the corner. The bias block is not drawn yet, so its values are assumed as given in the table below, and the report says so.

| Assumed value | |
|---|---|
| C_CREF | 0.7 pF |
| cmim on VB | 2 pF |
| VB sink | 20 uA |
| follower slope factor | 1.3 |
| pre-charge pulse | 40 ns |
| pre-charge error of the replica | 20 mV |
| pre-charge drive | 200 uA |

The predicted wake-up time is 66.5 ns to 69.3 ns over the corners and crossings, 69.3 ns at slow, against the 200 ns row. Pre-charge needs 19 ns to 27 ns of its 40 ns pulse. With the assumed 20 uA sink the VB pole lies only 2.6 to 3.6 times above the loop's crossover at typ, slow and hot, where it must lie at least four times above for the loop to stay well damped, and the sink must give 31.8 uA at hot to reach it. The prediction is to be compared with the wake bench once the bias block exists.
