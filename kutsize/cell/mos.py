# ----------------------------------------------------------------------------
# mos.py                MOS comparison unit and switch leakage
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from kutsize.cell.relation import thermal_voltage
from kutsize.fit import benches, laws
from kutsize.fit.fitfile import FitFileError
from kutsize.runner import Job, RunError, run_all

UNIT_DEVICE = "sg13_lv_nmos"
SWITCH_DEVICE = "sg13_hv_nmos"


# the MOS unit gets the npn13G2 unit's 0.4 V degeneration budget as its VDS, and an
# overdrive of 0.3 V keeps 0.1 V between VDSsat, which is about the overdrive, and that budget
HEADROOM = 0.4
OVERDRIVE = 0.3

GRID = 0.01              # um
LENGTH_MIN = 0.13        # um

INSTANCES = 16
TEMP = 27
FIRST_SEED = 1001
AGREEMENT = 0.25

# gate sweeps of the nominal runs, V
UNIT_SWEEP = (0.0, 1.2, 0.005)
SWITCH_SWEEP = (-0.5, 1.5, 0.005)

SWITCH_W = 8.0           # um per unit
SWITCH_L = 0.45          # um
UNITS = (1, 2, 4, 8)
SIGMAS = 4
LIMIT_LSB = 0.01

# ff models at 125 C: the lowest threshold at the highest temperature
SWITCH_CORNER = "hot"

# slope factor from the log slope between these distances below threshold, V
SUBTHRESHOLD = (0.3, 0.1)


# ============================================================================
# Fit file
# ============================================================================

def device_entry(content, name):
    devices = content.get("devices", {})
    device = devices.get(name)
    if device is None:
        raise FitFileError(f"the fit file holds no {name} (it holds {', '.join(devices) or 'nothing'}); "
                           f"run kutsize fit with --device {name}")
    fitted = device.get("parameters", {})
    missing = [parameter for parameter in ("Vt", "beta") if parameter not in fitted]
    if missing:
        raise FitFileError(f"the fit file's {name} has no {' or '.join(missing)} law")
    return device


def pelgrom_squares(record, name, parameter):
    if record["law"] != "pelgrom":
        raise FitFileError(f"{name} {parameter} is fitted with the {record['law']} law, "
                           "and the unit area follows only from the pelgrom law")
    return record["squares"]


def nearest_length(geometries, length, width):
    return min(geometries, key=lambda g: (abs(g["l_um"] - length), abs(g["w_um"] - width)))


def worst_sigma(device, parameter, geometry):
    """Sigma of one device for a worst-case check, and where it comes from.

    A law rejected by its chi-square gives the larger of its interval's upper
    end and the largest measured sigma at the nearest fitted length, because
    the sg13_hv_nmos beta spread hardly falls with W at short L.
    """
    record = device["parameters"][parameter]
    value, (_, high) = laws.sigma(record, geometry)
    if record["law_fits"]:
        return value, "law"
    fitted = device["geometries"]
    length = min(abs(g["l_um"] - geometry["l_um"]) for g in fitted)
    measured = max(g[parameter]["sigma"] for g in fitted
                   if abs(g["l_um"] - geometry["l_um"]) == length)
    if measured > high:
        return measured, (f"measured at the nearest fitted length, above the rejected law's "
                          f"upper end {high:.4g}")
    return high, "upper end of the rejected law's interval"


# ============================================================================
# Nominal sweeps
# ============================================================================

def sweep_points(sweep):
    start, stop, step = sweep
    count = round((stop - start) / step) + 1
    return start + step * np.arange(count)


def sweep_deck(title, section, temp, device, w_um, l_um, drain_v, sweep):
    start, stop, step = sweep
    count = len(sweep_points(sweep))
    names = [f"i{k}" for k in range(count)]
    lines = [title, section, f".temp {temp}",
             "Vg g 0 0", f"Vd d 0 {drain_v}",
             f"XM1 d g 0 0 {device} w={w_um:g}u l={l_um:g}u",
             ".control", "set numdgt=12", f"dc vg {start} {stop} {step}", "let id = -i(vd)"]
    lines += [f"let i{k} = id[{k}]" for k in range(count)]
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, count, 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(names)


def sweep_currents(figures, count, where):
    currents = np.array([figures[f"i{k}"] for k in range(count)])
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise RunError(f"{where}: the swept drain current is not positive throughout")
    return currents


def crossing(gates, currents, target):
    """Gate voltage at a drain current, interpolated on the log of the current."""
    above = np.nonzero(currents >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise RunError(f"the gate sweep does not bracket {target:.4g} A")
    k = above[0]
    low, high = math.log(currents[k - 1]), math.log(currents[k])
    return float(gates[k - 1] + (math.log(target) - low) / (high - low) * (gates[k] - gates[k - 1]))


def current_at(gates, currents, gate):
    if not gates[0] <= gate <= gates[-1]:
        raise RunError(f"the gate sweep does not reach {gate:.4f} V")
    return float(math.exp(np.interp(gate, gates, np.log(currents))))


def threshold(gates, currents, per_square, squares):
    """Vt as the fit defines it: the square law through I and 4 I per square."""
    low = per_square * squares
    high = low * benches.MOS_STEP
    first, second = crossing(gates, currents, low), crossing(gates, currents, high)
    slope = (second - first) / (math.sqrt(high) - math.sqrt(low))
    return first - slope * math.sqrt(low)


def run_single(kit, key, deck, names, folder):
    return run_all([Job(key, deck, Path(folder), expect=names)], kit, label=key[0], count=1)[key]


# ============================================================================
# MOS comparison unit
# ============================================================================

def size_mos_unit(content, current, sigma, overdrive=OVERDRIVE):
    """sg13_lv_nmos unit of the same current and sigma(I)/I as the npn13G2 unit."""
    if not current > 0:
        raise ValueError(f"unit current must be positive, got {current} A")
    if not sigma > 0:
        raise ValueError(f"target sigma(I)/I must be positive, got {sigma}")
    if not overdrive > 0:
        raise ValueError(f"overdrive VGS - Vt must be positive, got {overdrive} V")

    device = device_entry(content, UNIT_DEVICE)
    vt_record, beta_record = device["parameters"]["Vt"], device["parameters"]["beta"]
    vt_area, vt_floor = pelgrom_squares(vt_record, UNIT_DEVICE, "Vt")
    beta_area, beta_floor = pelgrom_squares(beta_record, UNIT_DEVICE, "beta")

    # sigma^2 = sigma_beta^2 + (2 sigma_Vt / overdrive)^2
    gain = (2 / overdrive) ** 2
    floor = beta_floor + gain * vt_floor
    if sigma ** 2 <= floor:
        raise ValueError(f"target sigma {sigma:.4g} is at or under the fit laws' floor "
                         f"{math.sqrt(max(floor, 0.0)):.4g}, which no area reaches")
    area = (beta_area + gain * vt_area) / (sigma ** 2 - floor)

    # W/L of the nearest fitted length, until the choice settles
    geometries = device["geometries"]
    geometry = geometries[0]
    for _ in range(len(geometries)):
        per_square = geometry["beta"]["nominal"] * geometry["l_um"] / geometry["w_um"]
        ratio = 2 * current / (per_square * overdrive ** 2)
        length = math.sqrt(area / ratio)
        nearest = nearest_length(geometries, length, ratio * length)
        if nearest is geometry:
            break
        geometry = nearest
    else:
        raise FitFileError(f"no fitted {UNIT_DEVICE} length settles as the nearest to the unit's")

    # W follows the rounded L, so that W/L and the overdrive stay as found
    l_um = max(LENGTH_MIN, round(round(length / GRID) * GRID, 2))
    w_um = round(round(ratio * l_um / GRID) * GRID, 2)

    size = {"w_um": w_um, "l_um": l_um, "area_um2": w_um * l_um}
    beta_term = laws.sigma(beta_record, size)[0]
    vt_term = 2 * laws.sigma(vt_record, size)[0] / overdrive
    return {"w_um": float(w_um), "l_um": float(l_um), "overdrive_v": float(overdrive),
            "area_um2": float(w_um * l_um), "sigma": float(math.hypot(beta_term, vt_term)),
            "beta_term": float(beta_term), "vt_term": float(vt_term),
            "current_a": float(current), "beta_per_square": float(per_square),
            "threshold_v": float(geometry["Vt"]["nominal"])}


def mismatch_deck(kit, unit, gate, seed):
    lines = [f"{UNIT_DEVICE} unit mismatch, W {unit['w_um']:g} um L {unit['l_um']:g} um, seed {seed}",
             kit.section("cornerMOSlv.lib", "mos_tt_mismatch"),
             f".option seed={seed}", f".temp {TEMP}", f"Vg g 0 {gate:.9f}"]
    for k in range(1, INSTANCES + 1):
        lines += [f"Vd{k} d{k} 0 {HEADROOM}",
                  f"XM{k} d{k} g 0 0 {UNIT_DEVICE} w={unit['w_um']:g}u l={unit['l_um']:g}u"]
    names = [f"id{k}" for k in range(1, INSTANCES + 1)]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"let id{k} = -i(vd{k})" for k in range(1, INSTANCES + 1)]
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, INSTANCES, 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(names)


def mos_monte_carlo(kit, unit, work, seeds=25, first_seed=FIRST_SEED):
    """Simulated sigma(ID)/ID of the unit, drains held at the headroom."""
    if seeds < 1:
        raise ValueError(f"the Monte Carlo needs at least one seed, got {seeds}")
    work = Path(work)

    # gate for the unit current
    deck, names = sweep_deck(f"{UNIT_DEVICE} unit, nominal gate sweep",
                             kit.section("cornerMOSlv.lib", "mos_tt"), TEMP, UNIT_DEVICE,
                             unit["w_um"], unit["l_um"], HEADROOM, UNIT_SWEEP)
    figures = run_single(kit, ("mos unit", "nominal"), deck, names, work / "nominal")
    gates = sweep_points(UNIT_SWEEP)
    gate = crossing(gates, sweep_currents(figures, len(gates), "mos unit nominal"),
                    unit["current_a"])

    # mismatch runs
    jobs = []
    for seed in range(first_seed, first_seed + seeds):
        deck, names = mismatch_deck(kit, unit, gate, seed)
        jobs.append(Job(("mos unit", f"seed {seed}"), deck, work / f"seed_{seed}", expect=names))
    results = run_all(jobs, kit, label="mos unit")

    drawn = np.array([[results[job.key][name] for name in job.expect] for job in jobs])
    if not np.all(np.isfinite(drawn)) or np.any(drawn <= 0):
        raise RunError(f"a mismatch run gave a drain current that is not positive, see {work}")
    means = drawn.mean(axis=1, keepdims=True)
    spread = drawn / means - 1
    sigma = math.sqrt(float(np.sum(spread ** 2)) / (seeds * (INSTANCES - 1)))
    return {"sigma": sigma, "samples": int(drawn.size), "gate_v": gate,
            "drain_v": HEADROOM, "mean_current_a": float(drawn.mean())}


def prediction_holds(predicted, simulated):
    return abs(predicted - simulated) <= AGREEMENT * simulated


# ============================================================================
# Switch leakage
# ============================================================================

def switch_check(kit, content, units, avdd, work, lsb=20e-6):
    """Current of the off switch, pushed on by a 4-sigma pair offset, in LSB."""
    if units not in UNITS:
        raise ValueError(f"units must be one of {', '.join(map(str, UNITS))}, got {units}")
    if not avdd > 0:
        raise ValueError(f"AVDD must be positive, got {avdd} V")
    if not lsb > 0:
        raise ValueError(f"LSB current must be positive, got {lsb} A")

    device = device_entry(content, SWITCH_DEVICE)
    w_um = SWITCH_W * units
    geometry = {"w_um": w_um, "l_um": SWITCH_L, "area_um2": w_um * SWITCH_L}
    vt_sigma, vt_basis = worst_sigma(device, "Vt", geometry)
    beta_sigma, beta_basis = worst_sigma(device, "beta", geometry)

    # nominal sweep, drain at AVDD and source on the bulk: the most DIBL and the largest slope factor
    corner = kit.corner(SWITCH_CORNER)
    deck, names = sweep_deck(f"{SWITCH_DEVICE} switch of {units} units, {corner.name} corner",
                             kit.section("cornerMOShv.lib", f"mos_{corner.mos}"), corner.temp,
                             SWITCH_DEVICE, w_um, SWITCH_L, avdd, SWITCH_SWEEP)
    figures = run_single(kit, ("switch", f"{units} units"), deck, names,
                         Path(work) / f"n{units}_avdd{avdd:g}")
    gates = sweep_points(SWITCH_SWEEP)
    currents = sweep_currents(figures, len(gates), f"switch of {units} units")

    # threshold, overdrive and slope factor
    thermal = thermal_voltage(corner.temp)
    vt = threshold(gates, currents, benches.DEVICES[SWITCH_DEVICE].current, w_um / SWITCH_L)
    cell = units * lsb
    overdrive = crossing(gates, currents, cell) - vt
    far, near = (vt - distance for distance in SUBTHRESHOLD)
    slope_factor = (near - far) / (thermal * math.log(current_at(gates, currents, near)
                                                      / current_at(gates, currents, far)))
    at_threshold = current_at(gates, currents, vt)

    # the model's own floor, drain junction leakage included, which the exponential omits
    floor = float(currents[0])

    # offset of the pair, sqrt(2) times one device
    offset = SIGMAS * math.sqrt(2) * math.hypot(vt_sigma, overdrive / 2 * beta_sigma)

    # off switch below threshold
    below = overdrive - (avdd - offset)
    log_off = math.log(at_threshold) + below / (slope_factor * thermal)
    off_fraction = math.exp(log_off) / cell
    log10_lsb = (log_off - math.log(lsb)) / math.log(10)
    return {"offset_4sigma_v": offset, "overdrive_v": overdrive, "slope_factor": slope_factor,
            "off_fraction": off_fraction, "off_lsb": off_fraction * cell / lsb,
            "margin_decades": math.log10(LIMIT_LSB) - log10_lsb,
            "passes": bool(log10_lsb < math.log10(LIMIT_LSB)),
            "floor_lsb": floor / lsb,
            "threshold_v": vt, "threshold_current_a": at_threshold, "temp_c": corner.temp,
            "corner": corner.name, "vt_sigma_v": vt_sigma, "beta_sigma": beta_sigma,
            "vt_basis": vt_basis, "beta_basis": beta_basis}
