# ----------------------------------------------------------------------------
# test_bias_post.py     bias post script figures against hand calculation
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfiles

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "bias" / "post.py"
DECK = ROOT / "benches" / "bias" / "bench.sp"
RUNS = ROOT / "build" / "tests" / "bias_post"
FILES = ("run.log", "run.sp", "cells.spice", "wake.raw")

SUPPLY     = 3.3
LOAD       = 250.0
FALL       = 100.1e-9      # as bias.sp echoes it
NANOSECOND = 1e-9
TOLERANCE  = 1e-6


# ============================================================================
# Made-up netlists
# ============================================================================

PAIRS = " ".join(f"DP{index} DN{index}" for index in range(10))
TOP_PAIRS = " ".join(["dp dn"] * 10)

RUN = f"""dac6 bias on the core: static point, loop gain, wake-up and power-down
.include cells.spice

Vavdd  avdd  0     3.3
Xbias  iref  bref  vb  vcas  pd  avdd  0  dac6_bias
Vloop  bref  cref  DC 0 AC 0
Xcore  outp outn vcas {TOP_PAIRS} cref vb 0  dac6_core
Rp     avdd  outp  250
Rn     avdd  outn  250
.end
"""

# bias: two replica units, the VCAS diode, two follower fingers and one
# follower onto another node
BIAS_CELL = """.subckt dac6_bias IREF CREF VB VCAS PD AVDD VSS
X1 CC2 VB2 EMITTER1 VSS npn13g2 nx=1
X7 CC2 VB2 EMITTER2 VSS npn13g2 nx=1
X2 VCAS VCAS X VSS sg13_hv_nmos w=16u l=0.45u
X3 AVDD CREF VB VSS sg13_hv_nmos w=4u l=0.45u
X4 AVDD CREF VB VSS sg13_hv_nmos w=4u l=0.45u
X5 AVDD CREF VL VSS sg13_hv_nmos w=8u l=0.45u
X6 X VL VSS rppd w=0.5u l=24u b=0
.ends dac6_bias
"""

# core: units on c0, c7 and cr, one cascode per collector net and a second
# finger on c9 with its source and drain the other way round, as the
# extraction gives some fingers, a switch and an emitter resistor
CORE_CELL = "\n".join(
    [f".subckt dac6_core IOUTP IOUTN VCAS {PAIRS} CREF VB VSS",
     "X1 c0 VB emitter0 VSS npn13g2 nx=1",
     "X2 c7 VB emitter7 VSS npn13g2 nx=1",
     "X3 cr VB emitter_ref VSS npn13g2 nx=1"]
    + [f"X{10 + index} xs{index}_s VCAS c{index} VSS sg13_hv_nmos w=4u l=0.45u" for index in range(10)]
    + ["X20 c9 VCAS xs9_s VSS sg13_hv_nmos w=4u l=0.45u",
       "X21 CREF VCAS cr VSS sg13_hv_nmos w=4u l=0.45u",
       "X22 xs3_s DP3 IOUTP VSS sg13_hv_nmos w=4u l=0.45u",
       "X23 emitter0 VSS VSS rppd l=19.39u w=0.5u b=0",
       ".ends dac6_core"]) + "\n"

CELLS = "* dac6_bias and dac6_core, extracted\n" + BIAS_CELL + "\n" + CORE_CELL


# ============================================================================
# Made-up runs
# ============================================================================

def bump(level, peak, at):
    """A node at level that peaks at the given ns after PD falls."""
    return [(at - 20, level), (at, peak), (at + 20, level)]


def bench():
    """Static point and waveforms of a run that passes every row."""
    bjt = {"q.xcore.x1.qnpn13g2": {"vbe": 0.80, "vbc": -0.20},
           "q.xcore.x2.qnpn13g2": {"vbe": 0.80, "vbc": -0.25},
           "q.xcore.x3.qnpn13g2": {"vbe": 0.79, "vbc": -0.23},
           "q.xbias.x1.qnpn13g2": {"vbe": 0.79, "vbc": -0.25},
           "q.xbias.x7.qnpn13g2": {"vbe": 0.79, "vbc": -0.23}}

    mosfets = {f"n.xcore.x{10 + index}.nsg13_hv_nmos": {"vds": 0.60, "vdss": 0.25, "gm": 0.4e-3}
               for index in range(10)}
    mosfets["n.xcore.x13.nsg13_hv_nmos"].update(vds=0.50, vdss=0.30)
    mosfets["n.xcore.x20.nsg13_hv_nmos"] = {"vds": 0.55, "vdss": 0.25, "gm": 0.4e-3}
    mosfets["n.xcore.x21.nsg13_hv_nmos"] = {"vds": 0.70, "vdss": 0.25, "gm": 0.4e-3}
    mosfets["n.xcore.x22.nsg13_hv_nmos"] = {"vds": 0.05, "vdss": 0.10, "gm": 0.1e-3}
    mosfets["n.xbias.x2.nsg13_hv_nmos"] = {"vds": 1.00, "vdss": 0.20, "gm": 1.1e-3}
    mosfets["n.xbias.x3.nsg13_hv_nmos"] = {"vds": 2.20, "vdss": 0.20, "gm": 2.4e-3}
    mosfets["n.xbias.x4.nsg13_hv_nmos"] = {"vds": 2.20, "vdss": 0.20, "gm": 1.8e-3}
    mosfets["n.xbias.x5.nsg13_hv_nmos"] = {"vds": 2.30, "vdss": 0.20, "gm": 0.9e-3}

    # nodes in V, output current in mA, each against ns after PD falls
    nodes = {"xcore.c0":          [(0, 1.20)],
             "xcore.emitter0":    [(0, 0.20)],
             "xcore.c7":          bump(1.20, 1.45, 50),
             "xcore.emitter7":    [(0, 0.20)],
             "xcore.cr":          [(0, 1.22)],
             "xcore.emitter_ref": [(0, 0.20)],
             "xbias.cc2":         bump(1.30, 1.35, 100),
             "xbias.emitter1":    [(0, 0.20)],
             "xbias.emitter2":    [(0, 0.25)]}
    current = [(0, 0.0), (50, 1.00), (100, 1.30), (150, 1.26)]
    return {"bjt": bjt, "mosfets": mosfets, "nodes": nodes, "current": current,
            "fall": FALL, "end": FALL + 1100 * NANOSECOND}


def show(title, devices, model, parameters, cut=False):
    """Show tables as ngspice prints them, three devices to a table."""
    def number(value):
        return value if isinstance(value, str) else f"{value:.6g}"

    lines = []
    names = list(devices)
    for start in range(0, len(names), 3):
        group = names[start:start + 3]
        models = [name.split(".", 1)[1].rsplit(".", 1)[0] + ":" + model for name in group]
        width = 21 if cut else max(21, *(len(text) for text in group + models))

        def row(label, texts):
            return f"{label:>11}" + "".join(f" {text[:width]:>{width}}" for text in texts)

        lines += [f" {title}", row("device", group), row("model", models)]
        lines += [row(parameter, [number(devices[name][parameter]) for name in group])
                  for parameter in parameters]
        lines.append("")
    return lines


def log(setup, falls=None, cut=False):
    falls = [f"pd_fall_s = {setup['fall']:.4g}"] if falls is None else falls
    lines = ["", "Circuit: dac6 bias on the core: static point, loop gain, wake-up and power-down", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
             "No. of Data Rows : 1",
             "full_scale_ma = 1.260000000e+00",
             "vb_v = 1.102000000e+00",
             "vcas_v = 2.301000000e+00",
             f"vcas_hold_na = {setup.get('hold', 1.5):.10e}",
             "static devices"]
    lines += show("VBIC: Vertical Bipolar Inter-Company Model", setup["bjt"], "npn13g2_nx_vbic",
                  ("vbe", "vbc"), cut)
    lines += show("PSP103VA: A simulator independent device loaded with OSDI", setup["mosfets"],
                  "sg13g2_hv_nmos", ("vds", "vdss", "gm"), cut)
    lines += ["crossover_hz        =  2.104000e+07", "loop_dc = 4.210000000e+01",
              "phase_margin_deg = 6.120000000e+01", *falls, "ipd_na = 2.100000000e+01",
              "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def vectors(setup):
    """Every waveform of the run on one time axis, keyed as the raw file names them."""
    fall, end = setup["fall"], setup["end"]
    breaks = [fall + offset * NANOSECOND for wave in [setup["current"], *setup["nodes"].values()]
              for offset, _ in wave]
    time = np.unique(np.concatenate([np.arange(0, end, 10 * NANOSECOND), breaks, [end]]))
    time = time[time <= end]

    def wave(points, scale=1.0):
        return np.interp(time, [fall + offset * NANOSECOND for offset, _ in points],
                         [value * scale for _, value in points])

    current = wave(setup["current"], 1e-3)
    found = {"time":  time,
             "avdd":  np.full_like(time, SUPPLY),
             "outp":  SUPPLY - current * LOAD,
             "pd":    wave([(-0.1, SUPPLY), (0, 0.0)]),
             "vb":    wave([(0, 0.0), (200, 1.10)])}
    found.update({node: wave(points) for node, points in setup["nodes"].items()})
    found["i(vavdd)"] = -current - 1e-4
    return found


def raw(found, binary=True):
    return rawfiles.raw(found, "dac6 bias on the core: static point, loop gain, wake-up and power-down", binary)


def inputs(setup, cut=False):
    return {"run.log": log(setup, cut=cut), "run.sp": RUN, "cells.spice": CELLS,
            "wake.raw": raw(vectors(setup))}


# ============================================================================
# Running the post
# ============================================================================

PREDICTED_NS = 110.0         # kutsize cell's prediction at typ in the made-up report


def cell_report(predictions=None):
    """A made-up kutsize cell report holding the predicted wake-up per corner."""
    rows = [{"corner": corner, "wake_s": {"value": value * 1e-9, "unit": "s"}}
            for corner, value in (predictions or {"typ": PREDICTED_NS, "slow": 150.0}).items()]
    return json.dumps({"figures": {"wake": rows}})


def post(case, files, signoff=True, corner="typ", report=None):
    """The script run from a project root of its own, which holds the cell report."""
    folder = RUNS / case
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        (folder / name).unlink(missing_ok=True)
    for name, content in files.items():
        if isinstance(content, bytes):
            (folder / name).write_bytes(content)
        elif content is not None:
            (folder / name).write_text(content)
    reports = folder / "build" / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "dac6_unit.json").unlink(missing_ok=True)
    text = cell_report() if report is None else report
    if text is not False:
        (reports / "dac6_unit.json").write_text(text)
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_CORNER")}
    if signoff:
        environment["SIGNOFF_DIR"] = str(folder)
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(POST)], cwd=folder, capture_output=True, text=True,
                          env=environment)


NAMES = {"vce_static_v", "vce_replica_static_v", "cascode_margin_v", "follower_gm_ms", "wake_ns",
         "wake_predicted_ns", "wake_prediction_ratio",
         "final_ma", "vce_wake_v", "vce_replica_wake_v", "cascode_cr_v", "cascode_bias_vcas_v",
         *(f"cascode_c{index}_v" for index in range(10))}


def figures(result):
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    assert set(printed) == NAMES, result.stdout
    where = re.search(r"highest VCE during wake-up in (\S+)", result.stdout)
    assert where, result.stdout
    return {name: float(value) for name, value in printed.items()}, where.group(1)


def refused(result, words):
    assert result.returncode != 0, result.stdout
    assert "wake_ns =" not in result.stdout, result.stdout
    assert "bias post: " in result.stderr and words in result.stderr, result.stderr


# ============================================================================
# Hand calculation
# ============================================================================

# Static VCE is VBE - VBC, which gives 1.00, 1.05 and 1.02 V on the core
# units and 1.04 and 1.02 V on the replica units. Cascode margins are VDS - VDSsat: 0.35 V on every core
# collector but c3 (0.20 V), c9 (fingers of 0.35 and 0.30 V) and cr (0.45 V),
# and 0.80 V on the VCAS diode. The switch on c3 shows -0.05 V and must not
# count. The follower fingers onto VB have 2.4 and 1.8 mS, and the one onto
# VL (0.9 mS) is not the follower.
#
# The output current settles at 1.26 mA, so the band is 0.5 x 1.26 / 63 =
# 10 uA. It overshoots to 1.30 mA at 100 ns and is back at 1.26 mA at 150 ns,
# so it enters the band at its upper edge, 1.27 mA, three quarters of the way
# along, at 137.5 ns. During the run c7 peaks at 1.45 V over an emitter at 0.20 V
# and CC2 at 1.35 V over emitters at 0.20 and 0.25 V.
NOMINAL = {"vce_static_v":         1.05,
           "vce_replica_static_v": 1.04,
           **{f"cascode_c{index}_v": 0.35 for index in range(10)},
           "cascode_c3_v":         0.20,
           "cascode_c9_v":         0.30,
           "cascode_cr_v":         0.45,
           "cascode_bias_vcas_v":  0.80,
           "cascode_margin_v":     0.20,
           "follower_gm_ms":       4.2,
           "wake_ns":              137.5,
           "final_ma":             1.26,
           "vce_wake_v":           1.25,
           "vce_replica_wake_v":   1.15}


def check(found, expected):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=TOLERANCE, abs=1e-9), name


# ============================================================================
# Figures
# ============================================================================

def test_hand_calculation():
    found, where = figures(post("nominal", inputs(bench())))
    check(found, NOMINAL)
    assert where == "xcore.x2"


# ============================================================================
# Just past the rows
# ============================================================================

# 1.28 mA at 200 ns and 1.26 mA at 201 ns cross 1.27 mA half way
def test_wake_just_over_200_ns():
    setup = bench()
    setup["current"] = [(0, 0.0), (50, 1.00), (200, 1.28), (201, 1.26)]
    found, _ = figures(post("wake_over", inputs(setup)))
    assert found["wake_ns"] > 200
    assert found["wake_ns"] == pytest.approx(200.5, rel=TOLERANCE)


def test_static_vce_just_over_1v5():
    setup = bench()
    setup["bjt"]["q.xcore.x2.qnpn13g2"]["vbc"] = -0.71
    found, _ = figures(post("vce_static_over", inputs(setup)))
    assert found["vce_static_v"] > 1.5
    assert found["vce_static_v"] == pytest.approx(1.51, rel=TOLERANCE)


def test_wake_vce_just_over_1v5():
    setup = bench()
    setup["nodes"]["xcore.c7"] = bump(1.20, 1.71, 50)
    found, where = figures(post("vce_wake_over", inputs(setup)))
    assert found["vce_wake_v"] > 1.5
    assert found["vce_wake_v"] == pytest.approx(1.51, rel=TOLERANCE)
    assert where == "xcore.x2"


def test_cascode_just_below_saturation():
    setup = bench()
    setup["mosfets"]["n.xcore.x13.nsg13_hv_nmos"].update(vds=0.29, vdss=0.30)
    found, _ = figures(post("cascode_under", inputs(setup)))
    assert found["cascode_margin_v"] < 0
    assert found["cascode_margin_v"] == pytest.approx(-0.01, rel=TOLERANCE)
    assert found["cascode_c3_v"] == pytest.approx(-0.01, rel=TOLERANCE)


# ============================================================================
# Worst picks in either order
# ============================================================================

@pytest.mark.parametrize("order", ("first_high", "second_high"))
def test_npn_worst_in_either_order(order):
    setup = bench()
    high, low = (0, 1) if order == "first_high" else (1, 0)
    core = ("q.xcore.x1.qnpn13g2", "q.xcore.x2.qnpn13g2")
    replica = ("q.xbias.x1.qnpn13g2", "q.xbias.x7.qnpn13g2")
    setup["bjt"][core[high]]["vbc"], setup["bjt"][core[low]]["vbc"] = -0.25, -0.20
    setup["bjt"][replica[high]]["vbc"], setup["bjt"][replica[low]]["vbc"] = -0.25, -0.23

    # unequal peaks on c0 and c7, unequal emitters under CC2
    collectors = ("xcore.c0", "xcore.c7")
    setup["nodes"][collectors[high]] = bump(1.20, 1.45, 50)
    setup["nodes"][collectors[low]] = bump(1.20, 1.40, 60)
    emitters = ("xbias.emitter1", "xbias.emitter2")
    setup["nodes"][emitters[high]] = [(0, 0.20)]
    setup["nodes"][emitters[low]] = [(0, 0.25)]

    found, where = figures(post(f"npn_{order}", inputs(setup)))
    check(found, {"vce_static_v": 1.05, "vce_replica_static_v": 1.04,
                  "vce_wake_v": 1.25, "vce_replica_wake_v": 1.15})
    assert where == ("xcore.x1", "xcore.x2")[high]


@pytest.mark.parametrize("order", ("first_low", "second_low"))
def test_cascode_worst_in_either_order(order):
    setup = bench()
    low, high = ("c2", "c5") if order == "first_low" else ("c5", "c2")
    devices = {"c2": "n.xcore.x12.nsg13_hv_nmos", "c5": "n.xcore.x15.nsg13_hv_nmos"}
    setup["mosfets"][devices[low]].update(vds=0.37, vdss=0.25)
    setup["mosfets"][devices[high]].update(vds=0.43, vdss=0.25)
    found, _ = figures(post(f"cascode_{order}", inputs(setup)))
    check(found, {f"cascode_{low}_v": 0.12, f"cascode_{high}_v": 0.18, "cascode_margin_v": 0.12})


# After the overshoot of the nominal case, a dip from 1.24 mA at 300 ns back
# to 1.26 mA at 350 ns meets the lower edge, 1.25 mA, half way, at 325 ns.
# After an undershoot that enters at 125 ns, an overshoot from 1.30 mA at
# 300 ns back to 1.26 mA at 350 ns enters at 337.5 ns.
EXITS = {
    "overshoot_then_dip":
        ([(0, 0.0), (50, 1.00), (100, 1.30), (150, 1.26), (250, 1.26), (300, 1.24), (350, 1.26)], 325.0),
    "undershoot_then_overshoot":
        ([(0, 0.0), (50, 1.00), (100, 1.24), (150, 1.26), (250, 1.26), (300, 1.30), (350, 1.26)], 337.5),
}


@pytest.mark.parametrize("case", EXITS)
def test_later_band_exit_counts(case):
    setup = bench()
    setup["current"], wake = EXITS[case]
    found, _ = figures(post(f"exit_{case}", inputs(setup)))
    assert found["wake_ns"] == pytest.approx(wake, rel=TOLERANCE)
    assert found["final_ma"] == pytest.approx(1.26, rel=TOLERANCE)


# ============================================================================
# Missing and garbled inputs
# ============================================================================

@pytest.mark.parametrize("name", FILES)
def test_missing_file(name):
    files = inputs(bench())
    files[name] = None
    refused(post(f"missing_{name.replace('.', '_')}", files), f"{name} does not exist")


def test_signoff_dir_unset():
    refused(post("signoff_dir_unset", inputs(bench()), signoff=False), "SIGNOFF_DIR is not set")


def edited(name, pattern, replacement):
    """The good bench's files with one line of one file changed."""
    files = inputs(bench())
    files[name], count = re.subn(pattern, replacement, files[name])
    assert count == 1
    return files


def without_static_section():
    return edited("run.log", r"(?m)^static devices\n", "")


def nan_in_table():
    setup = bench()
    setup["bjt"]["q.xcore.x2.qnpn13g2"]["vbe"] = "-nan"
    return inputs(setup)


def falls(lines):
    setup = bench()
    return dict(inputs(setup), **{"run.log": log(setup, falls=lines)})


def cut_raw(size):
    files = inputs(bench())
    files["wake.raw"] = files["wake.raw"][:size]
    return files


def ascii_raw():
    return dict(inputs(bench()), **{"wake.raw": raw(vectors(bench()), binary=False)})


def node_missing():
    found = vectors(bench())
    del found["xcore.emitter7"]
    return dict(inputs(bench()), **{"wake.raw": raw(found)})


def run_ends(after_fall):
    setup = bench()
    setup["end"] = FALL + after_fall * NANOSECOND
    return inputs(setup)


def outside_at_end():
    setup = bench()
    setup["current"] += [(1050, 1.26), (1100, 1.30)]
    return inputs(setup)


def hold(value):
    setup = bench()
    setup["hold"] = value
    return inputs(setup)


def output_dead():
    setup = bench()
    setup["current"] = [(0, 0.0), (150, 0.0)]
    return inputs(setup)


def output_never_off():
    setup = bench()
    setup["current"] = [(0, 1.26), (150, 1.26)]
    return inputs(setup)


def cascode_on_no_collector():
    return edited("cells.spice", r"(?m)^X21 CREF VCAS cr ", "X21 CREF VCAS xr ")


def cascode_group_missing():
    return edited("cells.spice", r"(?m)^X13 .*\n", "")


FALL_LINE = "pd_fall_s = 1.001e-07"

GARBLED = {
    "no_static_section":   (without_static_section,          "no 'static devices' section"),
    "value_not_a_number":  (nan_in_table,                    "vbe of q.xcore.x2 reads '-nan'"),
    "fall_twice":          (lambda: falls([FALL_LINE] * 2),  "pd_fall_s is printed 2 times"),
    "fall_missing":        (lambda: falls([]),               "pd_fall_s is printed 0 times"),
    "fall_on_next_line":   (lambda: falls(["pd_fall_s =", "1.001e-07"]), "pd_fall_s is printed 0 times"),
    "raw_cut_at_a_value":  (lambda: cut_raw(-8),             "wake.raw holds"),
    "raw_cut_in_header":   (lambda: cut_raw(120),            "is not a binary raw file"),
    "raw_ascii":           (ascii_raw,                       "is not a binary raw file"),
    "node_missing":        (node_missing,                    "no node xcore.emitter7"),
    "run_short":           (lambda: run_ends(900),           "the run ends at"),
    "outside_at_end":      (outside_at_end,                  "outside its band at the end"),
    "hold_just_over":      (lambda: hold(100.01),            "hold carries 100 nA"),
    "hold_just_under":     (lambda: hold(-100.01),           "hold carries -100 nA"),
    "output_dead":         (output_dead,                     "the output carries 0 mA"),
    "output_never_off":    (output_never_off,                "never leaves its band"),
    "cascode_group_gone":  (cascode_group_missing,           "cascodes found for"),
    "cascode_stray":       (cascode_on_no_collector,         "holds no collector net"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input(case):
    build, words = GARBLED[case]
    refused(post(f"garbled_{case}", build()), words)


# A run killed while writing stops at any byte, and a follower the log does
# not show is a bad log as much as a missing cascode is; both must end in the
# script's own message rather than a traceback.
def follower_not_shown():
    setup = bench()
    del setup["mosfets"]["n.xbias.x3.nsg13_hv_nmos"]
    return inputs(setup)


UNREADABLE = {
    "raw_cut_in_a_value":  (lambda: cut_raw(-3),  "wake.raw holds"),
    "follower_not_shown":  (follower_not_shown,   "gives no gm for n.xbias.x3"),
}


@pytest.mark.parametrize("case", UNREADABLE)
def test_unreadable_input_gives_a_message(case):
    build, words = UNREADABLE[case]
    refused(post(f"unreadable_{case}", build()), words)


# ============================================================================
# Agreement with ngspice and the bench
# ============================================================================

# ngspice's show prints each device name in a 21-character column and cuts
# longer ones (q.xcore.x1307.qnpn13g, n.xcore.x900.nsg13_hv), so the inputs
# here are those of the nominal case as ngspice would print them.
def test_device_names_as_ngspice_cuts_them():
    found, where = figures(post("names_cut", inputs(bench(), cut=True)))
    check(found, NOMINAL)
    assert where == "xcore.x2"


def deck_timing():
    """PD's fall as bias.sp echoes it and the end of its wake-up run, in s."""
    deck = DECK.read_text()
    fall = re.search(r'(?m)^echo\s+"pd_fall_s\s*=\s*(\S+)"', deck).group(1)
    stop = re.search(r"(?m)^tran\s+\S+\s+(\S+)", deck).group(1)
    scale = {"n": 1e-9, "u": 1e-6}
    end = float(stop[:-1]) * scale[stop[-1]] if stop[-1] in scale else float(stop)
    return float(fall), end


def test_run_timed_as_the_bench():
    setup = bench()
    setup["fall"], setup["end"] = deck_timing()
    found, _ = figures(post("bench_timing", inputs(setup)))
    check(found, NOMINAL)


# ============================================================================
# Prediction of kutsize cell
# ============================================================================

def test_prediction_ratio_by_hand():
    found, _ = figures(post("prediction", inputs(bench())))
    assert found["wake_predicted_ns"] == pytest.approx(PREDICTED_NS, rel=1e-6)
    assert found["wake_prediction_ratio"] == pytest.approx(found["wake_ns"] / PREDICTED_NS, rel=1e-5)


def test_prediction_at_the_run_corner():
    found, _ = figures(post("prediction_slow", inputs(bench()), corner="slow"))
    assert found["wake_predicted_ns"] == pytest.approx(150.0, rel=1e-6)


@pytest.mark.parametrize("case, options, words", [
    ("no_report", {"report": False}, "gives no predicted wake-up"),
    ("garbled_report", {"report": "{not json"}, "gives no predicted wake-up"),
    ("corner_absent", {"report": cell_report({"slow": 150.0})}, "0 wake-up predictions at typ"),
    ("corner_twice", {"report": json.dumps({"figures": {"wake": [
        {"corner": "typ", "wake_s": {"value": 1e-7}}, {"corner": "typ", "wake_s": {"value": 2e-7}}]}})},
     "2 wake-up predictions at typ"),
    ("no_corner", {"corner": None}, "SIGNOFF_CORNER is not set"),
])
def test_prediction_input_that_fails(case, options, words):
    result = post(case, inputs(bench()), **options)
    assert result.returncode != 0, result.stdout
    assert "wake_ns =" not in result.stdout
    assert words in result.stderr, result.stderr


def test_hold_just_inside_its_bound():
    for value in (99.99, -99.99):
        found, _ = figures(post(f"hold_{value:+.2f}", hold(value)))
        assert found["wake_ns"] > 0
