# Sizing of the dac6 unit current source

## 1. Design

The unit is a group of M separate npn13G2 (Nx = 1) with joined emitters, returned to VSS through a chain of rppd segments. `kutsize cell` sizes it from the mismatch laws of tests/cases/fit_sg13g2.json alone. The current error of a unit follows the BJT mirror relation of Component Matching Issues, section "Mismatch Effects in BJT Current Mirrors", with gm = IC / VT of the whole group.

dIC/IC = dIS/IS / (1 + gm R / alphaF) + (gm R / alphaF) / (1 + gm R / alphaF) x (dalphaF/alphaF - dR/R)

R is taken as large as the headroom allows, with the emitter current times R at most 0.4 V at typ. The resistance per um of body and the head resistance of an rppd segment come from one nominal ngspice run of the kit at typ. The chain uses the fewest segments whose length is at most 10 um, so a segment lies across the tile of one npn13G2 pair. M is then the smallest even count at which the resistor term is at least 1.25 times the IS term, with the IS term at the upper end of its fitted interval and the resistor term at the lower end, and at which the predicted sigma(I)/I is at least a factor of 2 under the requirement. The dR/R of the chain is that of one segment's body, scaled by the body's share of the chain's resistance and divided by the square root of the segment count, because the heads carry no mismatch.

The command below is `make cell`, and `make prove` adds the agreement proof of section 4.

```
kutsize cell --bits 6 --split 3u3b --lsb 20u --inl 0.5 --yield 0.95
```

It writes build/reports/dac6_unit.json with every printed figure and its unit, the inputs and the fit file's kit version. `--emitters M` fixes M, and the report then says whether M meets both rules. `--dnl` (0.3 LSB by default), `--dominance` (1.25) and `--margin` (2) set the other limits.

## 2. Requirement

The required sigma(I)/I of a unit follows from a Monte Carlo of 20,000 arrays with a fixed seed, in which the unit currents are drawn once and scaled, so the yield falls steadily with sigma and a bisection finds the limit. INL and DNL are taken against the endpoint line, with the seven unary cells of 8 units switched as a thermometer and the binary cells of 4, 2 and 1 units. The three figures of the table below come from `make cell` at commit b224f8e.

| Requirement at 95% yield | sigma(I)/I |
|---|---|
| closed form of the plan, INL 0.5 LSB | 3.19% |
| Monte Carlo, INL 0.5 LSB | 4.71% |
| Monte Carlo, INL 0.5 LSB and DNL 0.3 LSB (used) | 2.95% |

The closed form is about 1.48 times stricter than the Monte Carlo on INL alone, because its sqrt(2^N) is twice the spread of the INL at the middle code. With DNL included, the limit is set by the seven steps at which a unary cell of 8 units replaces the binary cells of 7 units (codes 8, 16, up to 56), each of which holds the worst DNL in about an equal share of the samples.

## 3. Chosen unit

The chosen unit is M = 4 on four rppd segments of 0.5 um x 9.55 um, as given in the table below (`make cell` at commit b224f8e).

| Figure | Value |
|---|---|
| R at typ | 19.96 kohm |
| emitter current times R at typ | 0.400 V |
| gm R | 15.43 |
| IS term | 0.310% |
| alphaF term | 3e-9 |
| resistor term | 0.439% |
| predicted sigma(I)/I | 0.537% |
| resistor term over IS term, nominal and at the fit's bounds | 1.42 and 1.31 |
| required sigma over predicted | 5.5 |
| device area, four npn13G2 outlines and four rppd segments | 251 um2 |

The candidates at the same R are listed in the next table. M = 2, the M of the present dac6_unit tile (four segments of 9.42 um, 19.69 kohm), has equal IS and resistor terms, and its ratio at the fit's bounds is 0.93, so the resistor term does not dominate there. The tile is to be redrawn for M = 4.

| M | IS term | Resistor term | Ratio | At the bounds | sigma(I)/I | Area |
|---|---|---|---|---|---|---|
| 2 | 0.438% | 0.439% | 1.00 | 0.93 | 0.620% | 156 um2 |
| 4 | 0.310% | 0.439% | 1.42 | 1.31 | 0.537% | 251 um2 |
| 6 | 0.253% | 0.439% | 1.74 | 1.61 | 0.507% | 346 um2 |
| 8 | 0.219% | 0.439% | 2.00 | 1.86 | 0.491% | 441 um2 |

## 4. Agreement proof

`make prove` simulates 16 units at the chosen M and at M = 2 with the kit's mismatch sections, over 200 fixed seeds each, with every base on one VB that gives 20 uA at typ and every collector 0.25 V above it. From one operating point per seed it reads each device's IC and IB and each unit's emitter voltage, and derives each unit's dIS/IS, dalphaF/alphaF and dR/R against the run's mean. The printed sigma, which comes from the fit coefficients alone, must lie within 25% of the simulated sigma, and the RMS residual between the predicted and the simulated dIC/IC of every sample must be under 25% of the simulated sigma. The results of `make prove` at commit b224f8e are given in the table below.

| M | Samples | Printed | Simulated | Sigma ratio | RMS residual | Residual ratio |
|---|---|---|---|---|---|---|
| 2 | 3200 | 0.620% | 0.616% | 0.007 | 0.021% | 0.034 |
| 4 | 3200 | 0.537% | 0.524% | 0.025 | 0.011% | 0.022 |

A fit file with Arsh, Aw or the IS coefficient B doubled prints a sigma that misses the simulated one by more than 25% at both M (tests/test_cell.py). The two planted predictor bugs of signoff/dac6.toml are caught by `signoff run`: dropping the factor 1/(1 + gm R / alphaF) gives a sigma ratio of 8.8 at M = 4 (the fault's command run on a copy with the patch applied, at commit b224f8e), and flipping the sign of dR/R leaves the printed sigma alone and fails on the residual.

## 5. MOS comparison and switch check

For comparison, an sg13_lv_nmos unit of the same current and sigma is sized with the relation of section "Mismatch Effects in MOSFET Current Mirrors", dID/ID = dbeta/beta - 2 dVt / (VGS - Vt), at an overdrive of 0.3 V, which keeps 0.1 V between VDSsat and the 0.4 V that the npn13G2 unit gives to its degeneration. It comes to W = 5.60 um and L = 4.22 um, a gate area of 23.6 um2 against the 251 um2 of the npn13G2 unit, with 0.537% predicted, and its Vt term is 95% of its variance. A Monte Carlo of 16 units sized the same way for 0.54% (5.57 um x 4.20 um) over 25 seeds gives 0.564% against 0.540% predicted (tests/test_cell_mos.py).

The off switch of each cell is checked with the offset expression of section "Input Offset Voltage of Source-Coupled MOS Pair" at 4 sigma, with the gates at VSS and at AVDD = 3.0 V, at the hot corner's ff models and 125 C. The beta law of sg13_hv_nmos is rejected by its chi-square, so the check takes the larger of the law's upper bound and the measured sigma at L = 0.5 um (0.84%). The 4-sigma offset is 8.4 mV for the 8-unit cell and 21.4 mV for the 1-unit cell (tests/test_cell_mos.py), and the off current is at most 3.8e-25 LSB, 22.4 decades under 0.01 LSB. The subthreshold expression omits the drain junction, and the model itself gives 1.9e-7 LSB for the 8-unit switch with its gate at -0.5 V, which is still 4.7 decades under the limit.
