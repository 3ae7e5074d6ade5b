# kutsize

kutsize sizes and lays out current-source arrays on the IHP SG13G2 open PDK. Its first product is dac6, a 6-bit current-steering DAC with npn13G2 current sources on rppd emitter degeneration, sg13_hv_nmos cascodes and switch pairs, and a CMOS bias with power-down and fast wake-up. The tool is a Python package (numpy, scipy, klayout.db) that runs ngspice 45 in batch mode and draws its layouts with the kit's SG13_dev PCells and its own routing.

## 1. Set-up

Two commands are needed on a fresh machine, run from this folder.

```
make        # installs the package, sizes the unit, builds every layout and runs signoff run signoff/dac6.toml
make test   # installs the package and runs the tests
```

`make fit` repeats the mismatch fit of section 4 and writes tests/cases/fit_sg13g2.json. `make characterise` runs the delay, setup, hold and leakage benches of the logic cells on their extracted netlists at the four corners and writes build/reports/dac6_cells.json; CI does not run it, because the sign-off benches of dac6_logic fill the time of CI. `python3 -m benches.logic.checks` compares the CLK-to-gate delay and one setup time of dac6_logic with second measurements (doc/dac6_logic.md, section 6), outside CI.

The machine must provide the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, Magic, netgen, KLayout and the sign-off command `signoff`. The Python packages come from PyPI, where every package named by the specification is served.

## 2. Sign-off

The project's sign-off is `signoff run signoff/dac6.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending, the one list of figures, cells and checks that are not met or not built yet.

## 3. Cells

The cells built so far are listed in the table below. `make layout` empties build/gds and runs `kutsize place`, which draws every layout into it from the unit that `kutsize cell` chose (build/reports/dac6_unit.json) and types out the matching schematics into build/cells. The committed copies in cells/ are generated too, and `make schematics` renews them; signoff compares the two. `make layout` then measures LU.b and the wide-metal spacing rules on every GDS in build/gds, whether or not signoff/dac6.toml lists the cell, prints the smallest margin of each rule per cell and writes build/reports/rules.json. It fails on a negative margin and on N+ Activ without a substrate tie, which the report gives as a null margin with its reason.

| Cell | Function | Outline |
|---|---|---|
| dac6_unit | array tile, unit current source of four npn13G2 (Nx = 1) on two series rppd segments (w = 0.5 um, l = 19.39 um each, 19.97 kohm in all), with a dummy segment above and below | 28.0 um x 13.7 um, stepped at that pitch |
| dac6_dummy | ring tile of the array, the same devices with every terminal on VSS | 28.0 um x 13.7 um |
| dac6_array | 8 x 8 core of 63 units and the reference unit in the cc2d pattern, a ring of 36 dummies, a P+ guard ring, and the routing of C0 to C9, CREF and VB | see doc/dac6_array.md |
| dac6_core | dac6_array under one row of its cascodes and switches, with the IOUTP and IOUTN buses | see doc/dac6_array.md |
| dac6_switch_N | cascode and switch pair of a cell of N units, N = 1, 2, 4, 8 | see doc/dac6_cells.md |
| dac6_cascode_1 | the reference unit's cascode, its drain brought out as CREF | see doc/dac6_cells.md |
| dac6_bias | reference loop with IREF's mirrors, follower and sink, VCAS replica, one-shot, pre-charge replica and power-down | 149.9 um x 174.1 um, see doc/dac6_bias.md |
| dac6_inv, dac6_buf, dac6_nand2, dac6_nor2 | thick-oxide inverter, buffer, NAND and NOR on AVDD | one row height of 21.40 um, see doc/dac6_logic_cells.md |
| dac6_dff | master-slave flip-flop on the rising CLK edge, Q and QB | 27.46 um x 21.40 um |
| dac6_driver | switch-pair driver, DP and DN never low together, both low in power-down | 28.55 um x 21.40 um |
| dac6_rx | input receiver, a DVDD inverter under an AVDD level shifter | see doc/dac6_logic_cells.md |
| dac6_logic_row | every logic cell abutted in two rows, the upper one flipped onto the shared AVDD rail, for DRC | 114.04 um x 42.80 um |
| dac6_logic | receivers, thermometer decoder, delays, CLK and PD buffers, ten flip-flops and ten drivers in four rows joined by the channel router | 292.00 um x 99.67 um, see doc/dac6_logic.md |

## 4. Mismatch fit

`kutsize fit` runs mismatch Monte Carlo on single-device benches with the kit's mismatch model sections and fits each parameter with its own law. The result, tests/cases/fit_sg13g2.json, is the only source of mismatch coefficients for sizing. Its method and coefficients are given in doc/mismatch_fit.md. The fitted sigma of a device at any size is printed by a query such as the ones below.

```
kutsize fit --show rppd --w 0.5 --l 9.42
kutsize fit --show npn13G2 --nx 1 --count 4
kutsize fit --show sg13_hv_nmos --w 8 --l 0.45
```

## 5. Unit sizing

`kutsize cell` sizes the unit current source from the fitted laws, compares it with an sg13_lv_nmos unit of the same current and sigma, and checks the leakage of the off switch. `make cell` runs it for dac6 and writes build/reports/dac6_unit.json, and `make prove` adds the agreement proof, which checks the predicted sigma sample by sample against Monte Carlo. The method and the figures are given in doc/unit_sizing.md.

```
kutsize cell --bits 6 --split 3u3b --lsb 20u --inl 0.5 --yield 0.95 --prove
```

## 6. Benches

The benches are plain ngspice decks, one folder a block under benches/, each beside the Python post script that reads its run. Each script is a module of its folder and runs from this folder as `python3 -m benches.BLOCK.NAME`. Code that several benches share is in the kutsize package: kutsize/rawfile.py reads ngspice's binary raw files, and kutsize/bench.py writes a deck's corner header, runs it in a folder of its own on a free core, reads its printed figures and judges them against the rows of signoff/dac6.toml. The folders are listed in the table below.

| Folder | Benches and scripts | Run by |
|---|---|---|
| benches/array | dc.sp, the collector currents of the rc-extracted dac6_array at full scale, and post.py, its INL and DNL | `signoff run`, every corner |
| benches/bias | bench.sp, the bias on the extracted core (static point, loop gain, wake-up, power-down), and post.py | `signoff run`, every corner; `python3 -m benches.bias.crossings` once at the crossings, outside CI |
| benches/rx | bench.sp, the input receiver at 100 MHz, and post.py | `signoff run`, every corner; `python3 -m benches.rx.crossings` once at its crossings, outside CI |
| benches/logic | codes.sp (typed out by codes.py) with codes_post.py, every code at 100 MHz; timing.py, setup and hold at the D pins; leak.sp, the supply currents in power-down | `signoff run`, every corner |
| benches/logic | char.py with the cell decks in cells/, the delays, setup, hold, leakage and input capacitance of the logic cells | `make characterise` |
| benches/logic | checks.py, second measurements of the CLK-to-gate delay and one setup time (doc/dac6_logic.md, section 6) | `python3 -m benches.logic.checks`, outside CI |
| benches/logic | report.py, dac6_logic's report from the sign-off's values | .ci/run, after `signoff run` |
| benches/cell | switch_margin.sp and unit_current.sp | `kutsize cell` and the tests |

No bench script limits a run by its time. A run that ngspice aborts fails with the path of its log.

## 7. Tests

`make test` runs the project's own tests with pytest and pytest-xdist, one worker a core (`make test TEST_JOBS=2` sets fewer), and each test file on one worker. The session makes a pool of lock files in build/tests/session/cores, one a core, and names it in KUTSIZE_CORES. Every ngspice run of kutsize, and every extraction of a test, waits for a free core of that pool, so the workers and their threads never run more simulators than there are cores. The layouts are drawn once a session, and each cell is extracted once, into build/tests/extracted, by `signoff extract`. The cell benches in benches/cell run in build/tests, one folder for each ngspice run. The tests import the bench scripts as modules of the benches package, so pytest must run from this folder, as `make test` does.
