# ----------------------------------------------------------------------------
# command.py            kutsize cell: unit sizing, its report and proof
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from kutsize.cell import basecap, biasblock, corners, linearity, mos, proof, relation, sizing, wakeup
from kutsize.fit import fitfile
from kutsize.kit import CORNERS, Kit, check_name
from kutsize.options import number, required, whole

REPORT = Path("build/reports/dac6_unit.json")
AGREEMENT = Path("build/reports/dac6_agreement.json")
WORK = Path("build/cell")
SWITCH_UNITS = (1, 2, 4, 8)
TILES = 64           # 63 units and the reference; the dummies' bases sit on VSS
CAP_CORNERS = ("typ", "slow")
NEEDED = ("npn13G2", "rppd", "sg13_lv_nmos", "sg13_hv_nmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|(?i:inf|infinity|nan))"


class UsageError(Exception):
    pass


def value(name, text):
    """A number with an optional SI prefix, as in 20u."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*([fpnumk]?)\s*", text)
    if match is None:
        raise UsageError(f"{name}: cannot read '{text}' as a number")
    found = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if not math.isfinite(found):
        raise UsageError(f"{name} must be a finite number")
    return found


def amperes(current):
    scale, prefix = next(((scale, prefix) for prefix, scale in reversed(SUFFIX.items())
                          if current >= scale), (1e-15, "f"))
    return f"{current / scale:.4g} {prefix}A"


def validate(args):
    check_name(args.pdk)
    missing = [f"--{name}" for name in ("bits", "split", "lsb") if getattr(args, name) is None]
    if missing:
        raise UsageError(required(missing))

    if args.bits < 1:
        raise UsageError("--bits must be 1 or more")
    if args.bits == 1:
        raise UsageError("--bits 1 gives no INL or DNL against the endpoint line, so nothing sizes the unit")
    try:
        unary, binary = linearity.parse_split(args.split, args.bits)
    except ValueError as error:
        raise UsageError(f"--split: {error}") from None
    lsb = value("--lsb", args.lsb)
    if lsb <= 0:
        raise UsageError("--lsb must be positive")
    if not 0 < args.yield_ < 1:
        raise UsageError("--yield must lie between 0 and 1")
    for name in ("inl", "dnl", "dominance"):
        if getattr(args, name) <= 0:
            raise UsageError(f"--{name} must be positive")
    if args.margin < 1:
        raise UsageError("--margin must be 1 or more")
    if args.emitters is not None and (args.emitters < 2 or args.emitters % 2):
        raise UsageError("--emitters must be even and 2 or more, so that the halving fault can halve it")
    if not Path(args.bias).is_file():
        raise UsageError(f"--bias: bias schematic {args.bias} does not exist")
    return unary, binary, lsb


def check_reach(content, lsb, args):
    """Refuse an LSB for which some candidate has no rppd chain, before any ngspice run."""
    # The fit file keeps six digits, so these limits can lie about 2e-4 from those
    # of the ngspice line. An LSB in that band is refused later by the sizing.
    alpha = sizing.alpha_nominal(content)
    least, largest = sizing.current_range(sizing.fitted_line(content), alpha, args.emitters)
    if least <= lsb <= largest:
        return
    if lsb > largest:
        limit = f"above {amperes(largest)}, the largest"
    else:
        limit = f"below {amperes(least)}, the least"
    gm_r = sizing.HEADROOM_V * alpha / relation.thermal_voltage()
    raise UsageError(f"--lsb {args.lsb} is {limit} LSB for which an rppd chain gives "
                     f"I R = {sizing.HEADROOM_V:g} V at typ (gm R = {gm_r:.3g}), so it must lie "
                     f"between {amperes(least)} and {amperes(largest)}")


# ============================================================================
# Report rows
# ============================================================================

class Report:
    """Printed rows, each kept with its unit for the JSON report."""

    def __init__(self):
        self.lines = []
        self.figures = {}

    def title(self, text):
        self.lines.append("")
        self.lines.append(text)

    def row(self, key, label, number, unit="", scale=1.0, digits=4, note="", shown=None):
        self.figures[key] = {"value": number, "unit": unit}
        shown = shown or ("%" if unit == "1" and scale == 100 else unit)
        text = f"{number * scale:.{digits}g}" if isinstance(number, float) else str(number)
        self.lines.append(f"  {label:34s} {text:>10s} {shown:5s} {note}".rstrip())

    def text(self, line):
        self.lines.append(line)


def unit_rows(report, chosen, resistor, current, dominance, margin):
    report.title("Unit")
    report.row("emitters", "npn13G2 instances M (Nx = 1)", chosen["emitters"])
    report.row("rppd_w", "rppd width", resistor.width, "um")
    report.row("rppd_l", "rppd length of each segment", resistor.length, "um")
    report.row("rppd_segments", "rppd segments in series", resistor.segments)
    report.row("r", "R at typ", resistor.ohm / 1e3, "kohm")
    report.row("ir_drop", "I R at typ, emitter current", current / chosen["alpha"] * resistor.ohm, "V")
    report.row("gm_r", "gm R, gm = IC / VT", chosen["gm_r"])
    report.row("alpha", "alphaF", chosen["alpha"], digits=6)
    report.row("is_term", "IS term", chosen["is_term"], "1", 100)
    report.row("alpha_term", "alphaF term", chosen["alpha_term"], "1", 100)
    report.row("resistor_term", "resistor term", chosen["resistor_term"], "1", 100)
    report.row("sigma", "predicted sigma(I)/I", chosen["sigma"], "1", 100)
    report.row("ratio", "resistor term over IS term", chosen["ratio"])
    report.row("ratio_bound", "the same at the fit's bounds", chosen["ratio_bound"],
               note=f"(at least {dominance:g})")
    report.row("margin", "required sigma over predicted", chosen["margin"],
               note=f"(at least {margin:g})")
    report.row("area", "device area, npn13G2 and rppd", chosen["area_um2"], "um2")


def candidate_rows(report, table, chosen):
    report.title("Candidates, each with the largest R that fits its tile")
    report.text(f"  {'M':>3s} {'R':>11s} {'rppd':>13s} {'IS term':>9s} {'R term':>9s} {'ratio':>7s} "
                f"{'bound':>7s} {'sigma':>9s} {'area':>8s}")
    report.figures["candidates"] = []
    for row in table:
        mark = "  chosen" if row is chosen else ""
        chain = row["resistor"]
        report.text(f"  {row['emitters']:3d} {chain.ohm / 1e3:6.2f} kohm {chain.segments} x "
                    f"{chain.length:6.2f} um {100 * row['is_term']:7.3f} % {100 * row['resistor_term']:7.3f} % "
                    f"{row['ratio']:7.3f} {row['ratio_bound']:7.3f} {100 * row['sigma']:7.3f} % "
                    f"{row['area_um2']:6.0f} um2{mark}")
        entry = {key: {"value": row[key], "unit": unit} for key, unit in
                 (("emitters", ""), ("is_term", "1"), ("resistor_term", "1"), ("ratio", ""),
                  ("ratio_bound", ""), ("sigma", "1"), ("area_um2", "um2"))}
        entry.update(r={"value": chain.ohm / 1e3, "unit": "kohm"},
                     rppd_segments={"value": chain.segments, "unit": ""},
                     rppd_l={"value": chain.length, "unit": "um"})
        report.figures["candidates"].append(entry)


def vce_table(report, rows):
    report.title("VCE of the npn13G2 at full scale, the collector set by its cascode")
    report.text(f"  {'Corner':14s} {'Unit':>8s} {'Reference':>10s} {'IB unit':>10s} {'IB ref':>10s}")
    report.figures["vce"] = []
    corners_seen = list(dict.fromkeys(row["corner"] for row in rows))
    for name in corners_seen:
        unit = next(r for r in rows if r["corner"] == name and r["device"] == "unit")
        reference = next(r for r in rows if r["corner"] == name and r["device"] == "reference")
        kind = "" if unit["spec"] else "  crossing"
        report.text(f"  {name:14s} {unit['vce']:6.3f} V {reference['vce']:8.3f} V "
                    f"{unit['ib'] * 1e9:7.2f} nA {reference['ib'] * 1e9:7.2f} nA{kind}")
        for row in (unit, reference):
            report.figures["vce"].append({"corner": name, "device": row["device"],
                                          "vce": {"value": row["vce"], "unit": "V"},
                                          "ib": {"value": row["ib"], "unit": "A"}})
    top = corners.worst(rows, "vce", largest=True)
    report.row("vce_worst", f"worst VCE, {top['device']} at {top['corner']}", top["vce"], "V")
    report.row("vce_margin_row", "margin to the 1.5 V rows", corners.VCE_ROW - top["vce"], "V")
    report.row("vce_margin_model", "margin to vce_max of 1.6 V", corners.VCE_MAX - top["vce"], "V")
    report.row("vce_worst_ib", "base current there, per device", top["ib"] * 1e9, "nA", digits=3,
               note="(forward)" if top["ib"] > 0 else "(reversed)")
    report.figures["vce_worst_corner"] = {"value": top["corner"], "unit": ""}


def headroom_table(report, rows):
    report.title("Headroom, VDS - VDSsat and AVDD - VCAS, worst of each column marked *")
    keys = list(corners.HEADROOM)
    header = ["Corner", "Cascode", "Switch P", "Switch N", "Ref cas", "Follower", "AVDD-VCAS"]
    report.text("  " + f"{header[0]:14s}" + "".join(f"{h:>10s}" for h in header[1:]))
    least = {key: corners.worst(rows, key, largest=False)["corner"] for key in keys}
    report.figures["headroom"] = []
    for row in rows:
        cells = "".join(f"{row[key]:8.3f} V" + ("*" if least[key] == row["corner"] else " ")
                        for key in keys)
        kind = "  crossing" if not row["spec"] else ""
        report.text(f"  {row['corner']:14s}{cells}{kind}")
        report.figures["headroom"].append({"corner": row["corner"],
                                           **{key: {"value": row[key], "unit": "V"} for key in keys}})
    smallest = corners.smallest_headroom(rows)
    report.row("headroom_least", f"least, {corners.HEADROOM[smallest['device']]} at {smallest['corner']}",
               smallest["value"], "V")


def base_table(report, arrays):
    report.title(f"Base node VB, {TILES} tiles on VB, wiring from the tile's Metal2 base rail")
    report.text(f"  {'Corner':8s} {'C small-signal':>15s} {'per tile':>19s} {'Charge from VSS':>16s} "
                f"{'per tile':>19s}")
    report.figures["base_node"] = []
    for name in CAP_CORNERS:
        found = arrays[name]
        report.text(f"  {name:8s} {found['cap'] * 1e12:12.3f} pF {found['device_cap'] * 1e15:6.2f} + "
                    f"{found['wiring_cap'] * 1e15:4.2f} fF {found['charge'] * 1e12:13.3f} pC "
                    f"{found['device_charge'] * 1e15:6.2f} + {found['wiring_charge'] * 1e15:4.2f} fC")
        report.figures["base_node"].append({"corner": name, **{
            key: {"value": found[key], "unit": unit} for key, unit in
            (("cap", "F"), ("device_cap", "F"), ("wiring_cap", "F"), ("charge", "C"),
             ("device_charge", "C"), ("wiring_charge", "C"))}})


BIAS_COLUMNS = (
    (("c_cref_f", "C_CREF", 1e15, "fF"), ("c_joined_f", "C joined", 1e15, "fF"),
     ("c_vb_f", "C VB", 1e15, "fF"), ("c_vcas_f", "C VCAS", 1e15, "fF"), ("sink_a", "sink", 1e6, "uA"),
     ("follower_gm_s", "follower gm", 1e3, "mS"), ("follower_gain", "gain", 1, "")),
    (("precharge_a", "pre-charge", 1e6, "uA"), ("mirror_a", "IREF copy", 1e6, "uA"),
     ("path_a", "VCAS path", 1e6, "uA"), ("replica_a", "VCAS rep", 1e6, "uA"),
     ("pulse_s", "pulse", 1e9, "ns"), ("start_s", "start", 1e9, "ns"),
     ("residual_lsb", "residual", 1, "LSB"), ("injection_lsb", "injection", 1, "LSB")),
)


def bias_table(report, schematic, measured):
    report.title(f"Bias block, {schematic} on the core schematic, PD low and 20 uA into IREF")
    for index, columns in enumerate(BIAS_COLUMNS):
        if index:
            report.text("")
        report.text(f"  {'Corner':14s}" + "".join(f"{label:>12s}" for _, label, _, _ in columns))
        for name, values in measured.items():
            report.text(f"  {name:14s}" + "".join(f"{values[key] * scale:8.3g} {unit:3s}"
                                                   for key, _, scale, unit in columns))
    report.figures["bias"] = [{"corner": name, **{key: {"value": value, "unit": biasblock.UNITS[key]}
                                                  for key, value in values.items()}}
                              for name, values in measured.items()]
    decap = max(values["decap_f"] for values in measured.values())
    report.row("bias_decap", "cmim on VB", decap * 1e12, "pF", digits=3)


def wake_table(report, wakes):
    report.title("Wake-up after PD falls, from the bias block's report")
    report.text(f"  {'Corner':14s} {'R':>8s} {'Gm':>8s} {'tau':>8s} {'precharge':>10s} {'VCAS':>8s} "
                f"{'in band':>8s} {'step':>9s} {'pulse end':>10s} {'settle':>8s} {'pole ratio':>10s} "
                f"{'wake':>8s}  cause")
    report.figures["wake"] = []
    for name, found in wakes.items():
        entry = f"{found['entry_s'] * 1e9:5.1f} ns" if math.isfinite(found["entry_s"]) else "   never"
        report.text(f"  {name:14s} {found['r_ohm'] / 1e3:6.2f} k {found['gm_s'] * 1e6:5.1f} uS "
                    f"{found['tau_s'] * 1e9:5.2f} ns {found['precharge_s'] * 1e9:7.1f} ns "
                    f"{found['vcas_s'] * 1e9:5.1f} ns {entry} {found['step_lsb']:+5.2f} LSB "
                    f"{found['pulse_end_s'] * 1e9:7.1f} ns {found['settle_s'] * 1e9:5.1f} ns "
                    f"{found['pole_ratio']:10.1f} {found['wake_s'] * 1e9:5.1f} ns  {found['cause']}")
        report.figures["wake"].append({"corner": name, "cause": found["cause"], **{
            key: {"value": found[key] if math.isfinite(found[key]) else None, "unit": unit}
            for key, unit in (("r_ohm", "ohm"), ("gm_s", "S"), ("tau_s", "s"), ("band_v", "V"),
                              ("precharge_s", "s"), ("vcas_s", "s"), ("entry_s", "s"), ("step_lsb", "LSB"),
                              ("settle_s", "s"), ("pulse_end_s", "s"), ("pole_ratio", ""),
                              ("sink_needed_a", "A"), ("wake_s", "s"))}})
    hungry = wakeup.worst(wakes, "sink_needed_a")
    report.row("sink_needed", f"VB sink for a pole ratio of 4, at {hungry}",
               wakes[hungry]["sink_needed_a"] * 1e6, "uA", digits=3)
    slowest = wakeup.worst(wakes, "wake_s")
    report.row("wake_worst", f"worst predicted wake-up, at {slowest}", wakes[slowest]["wake_s"] * 1e9,
               "ns", digits=3)
    report.figures["wake_worst_corner"] = {"value": slowest, "unit": ""}


def mos_rows(report, unit, chosen):
    report.title("MOS comparison, sg13_lv_nmos at the same current and sigma")
    report.row("mos_w", "W", unit["w_um"], "um")
    report.row("mos_l", "L", unit["l_um"], "um")
    report.row("mos_overdrive", "VGS - Vt", unit["overdrive_v"], "V")
    report.row("mos_sigma", "predicted sigma(I)/I", unit["sigma"], "1", 100)
    report.row("mos_area", "gate area W L", unit["area_um2"], "um2")
    report.row("npn_area", "npn13G2 unit device area", chosen["area_um2"], "um2")


def switch_rows(report, checks):
    worst = min(checks, key=lambda check: check["margin_decades"])
    report.title(f"Switch check, off switch at a 4-sigma offset, AVDD = {worst['avdd']:g} V")
    for check in checks:
        report.row(f"switch_{check['units']}_off_lsb", f"off current, cell of {check['units']} units",
                   check["off_lsb"], "LSB", digits=3)
    report.row("switch_offset", f"4-sigma offset, cell of {worst['units']} units",
               worst["offset_4sigma_v"], "V", scale=1e3, digits=3, shown="mV")
    report.row("switch_margin", "margin to 0.01 LSB, worst cell", worst["margin_decades"], "decades",
               digits=3)
    floor = max(checks, key=lambda check: check["floor_lsb"])
    report.row("switch_floor_lsb", f"leakage floor, cell of {floor['units']} units",
               floor["floor_lsb"], "LSB", digits=3, note="(model, gate at -0.5 V)")


# ============================================================================
# Command
# ============================================================================

def run(args):
    unary, binary, lsb = validate(args)
    kit = Kit(args.pdk)
    content = fitfile.load(args.fit, kit)
    missing = [name for name in NEEDED if name not in content["devices"]]
    if missing:
        raise fitfile.FitFileError(f"fit file {args.fit} lacks {', '.join(missing)}; run make fit")
    check_reach(content, lsb, args)
    work = Path(args.work)

    report = Report()
    report.text(f"dac6 unit: {args.bits} bits {args.split}, LSB {lsb * 1e6:g} uA, INL {args.inl:g} LSB "
                f"and DNL {args.dnl:g} LSB at {args.yield_:.0%} yield")
    report.text(f"fit {args.fit}, kit {kit.name} {content['kit_version']}")

    # requirement
    closed = linearity.closed_form_sigma(args.bits, args.inl, args.yield_)
    inl_only = linearity.monte_carlo_sigma(args.bits, unary, binary, args.inl, args.yield_)
    required = linearity.monte_carlo_sigma(args.bits, unary, binary, args.inl, args.yield_, dnl=args.dnl)
    report.title("Required sigma(I)/I of a unit")
    report.row("required_closed_form", "closed form, INL", closed, "1", 100)
    report.row("required_mc_inl", "Monte Carlo, INL", inl_only, "1", 100)
    report.row("required", "Monte Carlo, INL and DNL", required, "1", 100, note="(used)")

    # unit
    line = sizing.resistor_line(kit, work)
    chosen, table = sizing.choose(content, line, lsb, required, args.dominance, args.margin,
                                  args.emitters)
    resistor = chosen["resistor"]
    unit_rows(report, chosen, resistor, lsb, args.dominance, args.margin)
    unit_text = corners.unit_netlist(chosen["emitters"], resistor)
    if args.emitters:
        broken = [rule for rule, holds in (("the dominance rule", chosen["dominates"]),
                                           ("the required sigma with margin", chosen["meets"]))
                  if not holds]
        report.text(f"  M = {args.emitters} is set by --emitters"
                    + (f" and misses {' and '.join(broken)}" if broken else " and meets both rules"))
    candidate_rows(report, table, chosen)

    # bias block, characterised on the committed core
    records = biasblock.characterise(kit, args.bias, work / "bias")
    fitfile.write(args.bias_report, biasblock.content(kit, args.bias, records))
    measured = biasblock.load(args.bias_report, args.bias)
    biases = {name: wakeup.Bias.from_values(values) for name, values in measured.items()}

    # corners and crossings, each with the drawn block's sink
    sinks = {name: bias.sink_a for name, bias in biases.items()}
    results = corners.run(kit, unit_text, lsb, sinks, work / "corners")
    vce = corners.vce_rows(results, chosen["emitters"])
    headroom = corners.headroom_rows(results)
    vce_table(report, vce)
    headroom_table(report, headroom)

    # base node and wake-up
    every = [kit.corner(name) for name in results]
    bases = {name: figures["vb"] for name, figures in results.items()}
    device = basecap.device_share(kit, every, unit_text, bases, work / "base_node")
    wiring = basecap.wiring_per_tile(kit, chosen["emitters"])
    arrays = {name: basecap.array(device[name], wiring, bases[name], TILES) for name in results}
    base_table(report, arrays)
    bias_table(report, args.bias, measured)
    wakes = {name: wakeup.predict(bias) for name, bias in biases.items()}
    wake_table(report, wakes)

    # comparison and switch
    mos_unit = mos.size_mos_unit(content, lsb, chosen["sigma"])
    mos_rows(report, mos_unit, chosen)
    avdd = min(corner.avdd for corner in CORNERS.values())
    checks = []
    for units in SWITCH_UNITS:
        check = mos.switch_check(kit, content, units, avdd, work / "switch", lsb=lsb)
        checks.append(dict(check, units=units, avdd=avdd))
    switch_rows(report, checks)

    print("\n".join(report.lines))
    inputs = {"bits": args.bits, "split": args.split, "lsb": lsb, "inl": args.inl, "dnl": args.dnl,
              "yield": args.yield_, "dominance": args.dominance, "margin": args.margin,
              "emitters": args.emitters, "fit": str(args.fit), "pdk": args.pdk}
    content_out = {"inputs": inputs, "kit": kit.name, "kit_version": content["kit_version"],
                   "figures": report.figures,
                   "switch": checks, "mos": mos_unit}
    fitfile.write(args.report, content_out)
    print(f"\nwrote {args.report} and {args.bias_report}")

    code = 0
    for spec, line in corners.failures(vce, headroom):
        if spec:
            print(f"FAIL {line}")
            code = 1
        else:
            print(f"FAIL crossing: {line}")
    failed = [check for check in checks if not check["passes"]]
    if failed:
        print(f"FAIL switch_margin: the off switch passes {failed[0]['off_lsb']:.3g} LSB "
              f"in the cell of {failed[0]['units']} units")
        return 1
    if code:
        return code
    if args.prove:
        return agreement(kit, content, lsb, chosen, table, args, work)
    return 0


def agreement(kit, content, lsb, chosen, table, args, work):
    other = proof.second_emitters(chosen["emitters"])
    picked = [row for row in table if row["emitters"] in (chosen["emitters"], other)]
    results = proof.prove(kit, lsb, {row["emitters"]: (row["sigma"], row["resistor"]) for row in picked},
                          work / "proof")

    print("\nAgreement proof, 16 units over 200 seeds at each emitter count")
    print(f"  {'M':>3s} {'samples':>8s} {'printed':>9s} {'simulated':>10s} {'sigma ratio':>12s} "
          f"{'residual':>9s} {'residual ratio':>15s}")
    for result in results.values():
        print(f"  {result['emitters']:3d} {result['samples']:8d} {100 * result['printed_sigma']:7.3f} % "
              f"{100 * result['simulated_sigma']:8.3f} % {result['sigma_ratio']:12.3f} "
              f"{100 * result['residual_rms']:7.3f} % {result['residual_ratio']:15.3f}")
    fitfile.write(args.agreement, {"kit_version": content["kit_version"], "limit": proof.LIMIT,
                                   "results": list(results.values())})

    failures = []
    for result in results.values():
        for figure, passes in (("sigma_ratio", "sigma_passes"), ("residual_ratio", "residual_passes")):
            verdict = "PASS" if result[passes] else "FAIL"
            line = (f"{verdict} {figure} {result[figure]:.3f} at M = {result['emitters']} "
                    f"(limit {proof.LIMIT})")
            print(line)
            if not result[passes]:
                failures.append(line)
    print(f"wrote {args.agreement}")
    return 1 if failures else 0


def add_arguments(parser):
    parser.add_argument("--bits", type=whole,
                        help="resolution of the converter, 2 or more; required")
    parser.add_argument("--split",
                        help="unary and binary bits, as in 3u3b, 6b or 6u; required")
    parser.add_argument("--lsb",
                        help="current of one LSB, A, as in 20u; required")
    parser.add_argument("--inl", type=number, default=0.5,
                        help="INL limit against the endpoint line, LSB (default %(default)s)")
    parser.add_argument("--dnl", type=number, default=0.3,
                        help="DNL limit, LSB (default %(default)s)")
    parser.add_argument("--yield", dest="yield_", metavar="YIELD", type=number, default=0.95,
                        help="share of arrays that meet --inl and --dnl, 0 to 1 (default %(default)s)")
    parser.add_argument("--dominance", type=number, default=1.25,
                        help="least resistor term over IS term at the fit's bounds (default %(default)s)")
    parser.add_argument("--margin", type=number, default=2.0,
                        help="least required sigma over predicted sigma, 1 or more (default %(default)s)")
    parser.add_argument("--fit", default=str(fitfile.DEFAULT),
                        help="fit file of the mismatch laws (default %(default)s)")
    parser.add_argument("--pdk", default="ihp-sg13g2",
                        help="process kit under PDK_ROOT (default %(default)s)")
    parser.add_argument("--report", default=str(REPORT),
                        help="unit report written, JSON (default %(default)s)")
    parser.add_argument("--agreement", default=str(AGREEMENT),
                        help="agreement report written by --prove, JSON (default %(default)s)")
    parser.add_argument("--bias", default=str(biasblock.SCHEMATIC),
                        help="bias block schematic, characterised on the core (default %(default)s)")
    parser.add_argument("--bias-report", default=str(biasblock.REPORT),
                        help="the bias block's report written, JSON (default %(default)s)")
    parser.add_argument("--work", default=str(WORK),
                        help="folder of the ngspice runs (default %(default)s)")
    parser.add_argument("--emitters", type=whole,
                        help="npn13G2 instances M, even; left out, the least M meeting --dominance and --margin")
    parser.add_argument("--prove", action="store_true",
                        help="then prove the predicted sigma against Monte Carlo, if every check passed")
