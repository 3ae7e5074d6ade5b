# Mismatch coefficients of the SG13G2 devices

## 1. Method

`kutsize fit` measures the local mismatch that the kit's *_mismatch model sections draw, and fits each parameter with the law that its model uses. Every later sizing step reads only the resulting file, tests/cases/fit_sg13g2.json. The file is made by `make fit`, which runs the command below, and tests/test_fit.py repeats the run and compares every figure with the committed file.

```
kutsize fit --pdk ihp-sg13g2 --device npn13G2 --res rppd --device sg13_lv_nmos --device sg13_hv_nmos --runs 40 --seed 7
```

Each geometry is one netlist of 16 instances at 27 C, run once with the nominal section and 40 times with the mismatch section. Geometry number k of a device uses seeds 7 + 40 k to 46 + 40 k, so no two geometries share their random draws. Every deviation is taken against the nominal run, so a mean shift of the draws stays visible. The bench of each device is described in the table below.

| Device | Geometries | Bias | Parameters per instance |
|---|---|---|---|
| npn13G2 | Nx = 1, 2, 4, 8, and groups of 2 and 4 separate Nx = 1 instances | VBE = 0.731 V (about 10 uA per emitter), VCE = 1 V | dIS/IS from IC, dalphaF/alphaF from IC / (IC + IB) |
| rppd | 11 pairs, W = 0.5, 1, 2 um and L = 5 um to 40 um | 0.1 V | dR/R of the body, the two contact heads (2 x 35 ohm um / W) excluded |
| sg13_lv_nmos | 1 x 0.5, 4 x 0.5, 4 x 2, 16 x 4 um | diode at 5 uA and 20 uA per square | Vt and beta from the square law through both points |
| sg13_hv_nmos | 2 x 0.5, 8 x 0.5, 8 x 2, 16 x 4 um | diode at 2 uA and 8 uA per square | as sg13_lv_nmos |

The runs share the cores, one single-thread ngspice each, in folders under build/fit. A run whose log holds an error or lacks a value stops the fit with its geometry, seed and log named, and the file is then left as it was. A run is repeated only if ngspice was killed by a signal, at most twice.

## 2. Laws

Each law is fitted to the variances of the geometries by weighted least squares. The weight of a point is the sampling error of its variance, 2 sigma^4 / (n - 1), taken from the law itself and refined over eight passes. A law whose chi-square has a p-value under 0.001 is marked as rejected, and its intervals are then widened by the square root of chi-square over its degrees of freedom. Intervals are 95%. A coefficient whose interval reaches zero is marked as not resolved. The laws are listed in the table below, with W and L in um.

| Law | Variance | Used for |
|---|---|---|
| instance_area | A^2 / area + B^2 for one instance, divided by M for a group of M separate instances | npn13G2 IS and alphaF, with area = Nx x 0.063 um2 |
| r3_cmc | Arsh^2 / (W L) + Aw^2 / (W^2 L) + Al^2 / (W L^2) | rppd R |
| pelgrom | A^2 / (W L) + B^2 | MOS Vt (in V) and beta |

The file also holds the squared coefficients and their covariance, so that `kutsize fit --show` gives each predicted sigma with an interval that accounts for the correlation of the coefficients.

## 3. Results

The coefficients of the committed file are given in the table below, from `make fit` at commit 2af9e53 on kit version sha256:2d1a1a96b891f793.

| Device | Parameter | Coefficients (95% interval) | Chi-square | Law |
|---|---|---|---|---|
| npn13G2 | IS | A = 0.0036 um (0 to 0.0109, not resolved), B = 0.1009 (0.0960 to 0.1056) | 1.8 on 2 | fits |
| npn13G2 | alphaF | A = 1.78e-9 um (1.06e-9 to 2.28e-9), B = 0 | 175.5 on 2 | rejected |
| rppd | R | Arsh = 0.01509 um (0.01418 to 0.01595), Aw = 0.01009 um^1.5 (0.00909 to 0.01101), Al = 0.0098 um^1.5 (0 to 0.0162, not resolved) | 4.6 on 8 | fits |
| sg13_lv_nmos | Vt | A = 3.78 mV um (3.54 to 4.01), B = 0.11 mV (0 to 0.26) | 6.9 on 2 | fits |
| sg13_lv_nmos | beta | A = 0.577% um (0.527 to 0.623), B = 0.024% (0 to 0.049) | 12.0 on 2 | fits |
| sg13_hv_nmos | Vt | A = 7.06 mV um (6.56 to 7.53), B = 0.12 mV (0 to 0.47) | 7.3 on 2 | fits |
| sg13_hv_nmos | beta | A = 1.14% um (0 to 1.63), B = 0 (0 to 0.11%) | 475.1 on 2 | rejected |

IS mismatch of npn13G2 does not scale with emitter area on this kit. One instance of Nx = 1, 2, 4 or 8 has sigma(dIS/IS) of 10.3%, 10.0%, 9.9% and 10.4%, the area term is not resolved, and a group of M separate instances follows 10.1% / sqrt(M) (7.0% measured against 7.2% predicted for M = 2, and 5.05% against 5.10% for M = 4). A larger Nx therefore does not help, and only more instances do.

The spread of alphaF is about 1e-8 and falls as 1/area, so its law is rejected, and the term is negligible in every sizing. The beta spread of sg13_hv_nmos is 0.84% at 2 x 0.5 um and 0.79% at 8 x 0.5 um, nearly independent of W at the short length, so neither the pelgrom law nor a law with 1/W and 1/L edge terms (chi-square 40.6 on 1) fits it. A designer who needs beta at L near 0.5 um must take the measured sigma of the nearest geometry from the file, not the law.

## 4. Cross-checks

tests/test_fit_crosscheck.py compares the fit with the model cards, and each comparison fails for a factor of 2 in the card's value. Its results are listed below.

| Device | Card | Check |
|---|---|---|
| npn13G2 | area agauss(1, 0.1) | B and the predicted sigma at every Nx hold 0.1 |
| rppd | smm_rsh = 1.5% um, smm_w = smm_l = 0.01 um^1.5 | Arsh and Aw hold the card, the law holds the card's sigma at every geometry, and the mean shift of the gauss(1, 1) draws matches the card (chi-square 18.9 on 11, limit 31.3, from `python3 -m pytest -s tests/test_fit_crosscheck.py` at commit 2af9e53). Al is checked through the mean shift, because its sigma term is at most 7% of the variance |
| sg13_lv_nmos, sg13_hv_nmos | delvto_mm = 3.9 and 7 mV um | the predicted sigma(Vt) holds delvto_mm / sqrt(W L) times gm / (gm + gds) of the diode, which is 0.96 to 0.97 |

The diode connection moves the drain with the gate, so a threshold shift is read through gm / (gm + gds), and the fitted Avt is about 3% under the card's delvto_mm. A fit with every term going as 1/area instead of 1/sqrt(area) is rejected for rppd and for both Vt laws, and it fits npn13G2 IS as well as the area law does, because the area term is not resolved there.
