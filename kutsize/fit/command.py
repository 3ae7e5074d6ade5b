# ----------------------------------------------------------------------------
# command.py            kutsize fit: mismatch Monte Carlo and fitted laws
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np

from kutsize.fit import benches, fitfile, laws
from kutsize.fit.benches import DEVICES, INSTANCES, RESISTORS
from kutsize.kit import Kit, check_name
from kutsize.options import required
from kutsize.runner import Job, run_all

WORK = Path("build/fit")

# parameter: law, unit and how a deviation is taken from the nominal
PARAMETERS = {
    "IS":     ("instance_area", "relative"),
    "alphaF": ("instance_area", "relative"),
    "R":      ("r3_cmc", "relative"),
    "Vt":     ("pelgrom", "V"),
    "beta":   ("pelgrom", "relative"),
}


class UsageError(Exception):
    pass


# ============================================================================
# Runs
# ============================================================================

def seeds(seed, runs, index):
    first = seed + index * runs
    return range(first, first + runs)


def jobs(kit, device, seed, runs, work):
    names = tuple(benches.figure_names(device))
    found = []
    for index, geometry in enumerate(device.geometries):
        folder = work / device.name / geometry.name
        found.append(Job((device.name, geometry.name, "nominal"), benches.deck(kit, device, geometry),
                         folder / "nominal", expect=names))
        for number in seeds(seed, runs, index):
            found.append(Job((device.name, geometry.name, f"seed {number}"),
                             benches.deck(kit, device, geometry, number),
                             folder / f"seed_{number}", expect=names))
    return found


def deviations(kit, device, geometry, parameter, nominal, values):
    values = np.asarray(values, dtype=float)
    if parameter == "Vt":
        return values - nominal
    if parameter == "R":
        # heads carry no mismatch, so the law is that of the body alone
        body = nominal - benches.head_resistance(kit, geometry.w)
        return (values - nominal) / body
    return values / nominal - 1


# ============================================================================
# Fit of one device
# ============================================================================

def fit_device(kit, device, results, seed, runs):
    geometries = []
    samples = {}
    for index, geometry in enumerate(device.geometries):
        nominal = benches.values(device, results[(device.name, geometry.name, "nominal")], geometry)
        record = geometry.record()
        numbers = seeds(seed, runs, index)
        record["seeds"] = [numbers[0], numbers[-1]]
        drawn = {parameter: [] for parameter in device.parameters}
        for number in numbers:
            found = benches.values(device, results[(device.name, geometry.name, f"seed {number}")],
                                   geometry)
            for parameter in device.parameters:
                drawn[parameter] += found[parameter]
        for parameter in device.parameters:
            reference = nominal[parameter][0]
            spread = deviations(kit, device, geometry, parameter, reference, drawn[parameter])
            samples[(geometry.name, parameter)] = spread
            record[parameter] = {"nominal": reference, "mean": float(spread.mean()),
                                 "sigma": float(spread.std(ddof=1)), "samples": len(spread)}
        if device.kind == "res":
            record["heads_ohm"] = benches.head_resistance(kit, geometry.w)
        geometries.append(record)

    parameters = {}
    for parameter in device.parameters:
        law_name, unit = PARAMETERS[parameter]
        law = laws.LAWS[law_name]
        used = [g for g in geometries if g.get("count", 1) == 1]
        record = laws.fit(law, used, [g[parameter]["sigma"] for g in used],
                          [g[parameter]["samples"] for g in used], unit)
        record["geometries"] = [g["name"] for g in used]
        if law.per_instance:
            record["groups"] = group_check(record, geometries, parameter)
        if "A" in record["coefficients"]:
            record["area_term"] = ("resolved" if record["coefficients"]["A"]["resolved"]
                                   else "not resolved")
        parameters[parameter] = record
    return {"kind": device.kind, "model": {"library": device.library,
                                           "mismatch": device.section + "_mismatch",
                                           "nominal": device.section},
            "bench": bench_record(device), "parameters": parameters, "geometries": geometries,
            "notes": notes(device, parameters)}


def group_check(record, geometries, parameter):
    """Groups of M separate instances against the per-instance law over sqrt(M)."""
    z = 1.959964
    found = []
    for geometry in geometries:
        if geometry.get("count", 1) == 1 or geometry["nx"] != 1:
            continue
        predicted, (low, high) = laws.sigma(record, geometry, geometry["count"])
        raw = geometry[parameter]
        measured = raw["sigma"]
        error = math.hypot(laws.sigma_error(measured, raw["samples"]), (high - low) / (2 * z))
        found.append({"geometry": geometry["name"], "count": geometry["count"],
                      "measured": measured, "predicted": predicted,
                      "agrees": bool(abs(measured - predicted) <= z * error)})
    return found


def bench_record(device):
    record = {"instances": INSTANCES, "temp_c": benches.TEMP}
    if device.kind == "npn":
        record.update(vbe_v=benches.NPN_VBE, vce_v=benches.NPN_VCE)
    elif device.kind == "res":
        record.update(v=benches.RES_V)
    else:
        record.update(current_per_square_a=[device.current, device.current * benches.MOS_STEP])
    return record


def notes(device, parameters):
    text = []
    if device.kind == "npn":
        if parameters["IS"]["area_term"] == "not resolved":
            text.append("IS mismatch does not scale with emitter area: the area term is not "
                        "resolved, so one instance of any Nx has the same sigma, and a group of "
                        "M separate instances has that sigma / sqrt(M).")
        else:
            text.append("IS mismatch has a resolved area term.")
    if device.kind == "res":
        text.append("dR/R is taken on the resistor body, without the two contact heads "
                    "(heads_ohm), whose resistance is not drawn.")
    if device.kind == "mos":
        text.append("Vt and beta come from the square law through two diode-connected points, "
                    "so a threshold shift is read through gm / (gm + gds).")
    return text


# ============================================================================
# Command
# ============================================================================

def canonical(pdk, devices, resistors, runs, seed):
    words = ["kutsize", "fit", "--pdk", pdk]
    words += [word for name in devices for word in ("--device", name)]
    words += [word for name in resistors for word in ("--res", name)]
    words += ["--runs", str(runs), "--seed", str(seed)]
    return " ".join(words)


def check_values(args):
    for name in ("runs", "seed", "jobs", "nx", "count"):
        found = getattr(args, name)
        if found is not None and found < 1:
            raise UsageError(f"--{name} must be 1 or more")
    for name in ("w", "l"):
        found = getattr(args, name)
        if found is not None and found <= 0:
            raise UsageError(f"--{name} must be positive")


def validate(args):
    check_name(args.pdk)
    missing = [f"--{name}" for name in ("runs", "seed") if getattr(args, name) is None]
    if missing:
        raise UsageError(required(missing) + " for a fit")
    devices, resistors = args.device or [], args.res or []
    if not devices and not resistors:
        raise UsageError("name at least one --device or --res")
    check_values(args)
    for name in devices:
        if name in RESISTORS:
            raise UsageError(f"{name} is a resistor; give it with --res")
        if name not in DEVICES:
            raise UsageError(f"unknown device '{name}'; known devices are "
                             + ", ".join(n for n in DEVICES if n not in RESISTORS))
    for name in resistors:
        if name not in RESISTORS:
            raise UsageError(f"unknown resistor '{name}'; known resistors are "
                             + ", ".join(RESISTORS))
    return list(dict.fromkeys(devices)), list(dict.fromkeys(resistors))


def existing(path, kit, seed, runs):
    """Devices already in the file, which a fit of other devices keeps."""
    if not Path(path).exists():
        return {}
    content = fitfile.load(path)
    same = (content["kit"] == kit.name and content["kit_version"] == kit.version()
            and content["seed"] == seed and content["runs"] == runs)
    if not same:
        raise UsageError(f"{path} was fitted with another kit version, seed or run count; "
                         "fit every device again, or write to another --out")
    return content["devices"]


def run(args):
    devices, resistors = validate(args)
    kit = Kit(args.pdk)
    out = Path(args.out)
    kept = existing(out, kit, args.seed, args.runs)
    command = canonical(args.pdk, devices, resistors, args.runs, args.seed)
    work = Path(args.work)
    chosen = [DEVICES[name] for name in devices + resistors]
    for device in chosen:
        shutil.rmtree(work / device.name, ignore_errors=True)
    every = [job for device in chosen for job in jobs(kit, device, args.seed, args.runs, work)]
    results = run_all(every, kit, label="fit", count=args.jobs)

    fitted = {}
    for device in chosen:
        fitted[device.name] = fit_device(kit, device, results, args.seed, args.runs)
        fitted[device.name]["command"] = command
    content = {"kit": kit.name, "kit_version": kit.version(), "command": command,
               "seed": args.seed, "runs": args.runs, "confidence": laws.CONFIDENCE,
               "devices": {**kept, **fitted}}
    fitfile.write(out, content)
    print(summary(content, list(fitted)))
    print(f"wrote {out}")


def summary(content, names):
    lines = []
    for name in names:
        for parameter, record in content["devices"][name]["parameters"].items():
            terms = ", ".join(f"{key} = {entry['value']:.4g} [{entry['interval'][0]:.4g}, "
                              f"{entry['interval'][1]:.4g}] {entry['unit']}"
                              for key, entry in record["coefficients"].items())
            fits = "fits" if record["law_fits"] else "rejected"
            lines.append(f"{name:13s} {parameter:7s} {record['law']:13s} {terms}  "
                         f"(chi2 {record['chi2']:.1f} on {record['dof']}, {fits})")
    return "\n".join(lines)


# ============================================================================
# Query
# ============================================================================

def show(args):
    check_name(args.pdk)
    check_values(args)
    content = fitfile.load(args.fit)
    device = content["devices"].get(args.show)
    if device is None:
        raise UsageError(f"device '{args.show}' is not in {args.fit}; it holds "
                         + ", ".join(content["devices"]))
    if device.get("kind") == "npn":
        geometry = {"nx": args.nx, "area_um2": args.nx * benches.EMITTER_UM2}
        where = f"Nx = {args.nx}, {args.count} separate instance(s)"
    else:
        missing = [f"--{name}" for name in ("w", "l") if getattr(args, name) is None]
        if missing:
            raise UsageError(required(missing) + f" for {args.show}, in um")
        geometry = {"w_um": args.w, "l_um": args.l, "area_um2": args.w * args.l}
        where = f"W = {args.w:g} um, L = {args.l:g} um"
    print(f"{args.show} at {where}, from {args.fit}, {content['confidence']:.0%} interval")
    print(f"{'Parameter':10s} {'Sigma':>10s} {'Low':>10s} {'High':>10s}  Unit  Law")
    for parameter, record in device["parameters"].items():
        value, (low, high) = laws.sigma(record, geometry, args.count)
        scale, unit = (1e3, "mV") if record["unit"] == "V" else (100, "%")
        fits = "fits" if record["law_fits"] else "rejected by its chi-square"
        print(f"{parameter:10s} {value * scale:10.4g} {low * scale:10.4g} {high * scale:10.4g}  "
              f"{unit:4s}  {record['law']}, {fits}")
