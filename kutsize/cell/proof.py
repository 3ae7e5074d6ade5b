# ----------------------------------------------------------------------------
# proof.py              predicted unit mismatch against Monte Carlo
# ----------------------------------------------------------------------------

import math

import numpy as np

from kutsize.cell import relation
from kutsize.runner import Job, run_all

UNITS       = 16
SEEDS       = 200
FIRST_SEED  = 1000
COLLECTOR_V = 0.25     # above the base, as the cascode holds it
LIMIT       = 0.25
SWEEP       = (0.9, 1.4, 0.0005)


class ProofError(Exception):
    pass


# ============================================================================
# Bench
# ============================================================================

def netlist(kit, emitters, resistor, mismatch, vbase, seed=None):
    suffix = "_mismatch" if mismatch else ""
    lines = [f"{UNITS} units of {emitters} npn13G2 on {resistor.segments} rppd, "
             + (f"seed {seed}" if mismatch else "nominal"),
             kit.section("cornerHBT.lib", "hbt_typ" + suffix),
             kit.section("cornerRES.lib", "res_typ" + suffix), ".temp 27"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f"VBB vb 0 {vbase}")
    for unit in range(1, UNITS + 1):
        for device in range(1, emitters + 1):
            name = f"{unit}_{device}"
            lines += [f"VCA{name} c{name} vb {COLLECTOR_V}", f"VBA{name} b{name} vb 0",
                      f"XQ{name} c{name} b{name} e{unit} 0 npn13G2 Nx=1"]
        nodes = [f"e{unit}"] + [f"r{unit}_{k}" for k in range(1, resistor.segments)] + ["0"]
        for k in range(resistor.segments):
            lines.append(f"XR{unit}_{k + 1} {nodes[k]} {nodes[k + 1]} 0 rppd "
                         f"w={resistor.width}u l={resistor.length}u")
    return lines


def names(emitters):
    found = []
    for unit in range(1, UNITS + 1):
        found += [f"ic{unit}_{device}" for device in range(1, emitters + 1)]
        found += [f"ib{unit}_{device}" for device in range(1, emitters + 1)]
        found.append(f"ve{unit}")
    return found


def measure_lines(emitters):
    lines = []
    for unit in range(1, UNITS + 1):
        for device in range(1, emitters + 1):
            name = f"{unit}_{device}"
            lines += [f"let ic{name} = -i(vca{name})", f"let ib{name} = -i(vba{name})"]
        lines.append(f"let ve{unit} = v(e{unit})")
    every = names(emitters)
    return lines + [f"print {' '.join(every[i:i + 8])}" for i in range(0, len(every), 8)]


def base_voltage(kit, emitters, resistor, current, work):
    """VB that gives the target collector current per unit at typ, without mismatch."""
    lines = netlist(kit, emitters, resistor, False, SWEEP[0])
    total = " + ".join(f"i(vca1_{device})" for device in range(1, emitters + 1))
    lines += [".control", "set numdgt=12", f"dc VBB {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
              f"let icu = -({total})", f"meas dc vbase find v(vb) when icu={current:.6e}",
              "print vbase", ".endc", ".end"]
    job = Job(("proof", f"M = {emitters}", "nominal"), "\n".join(lines) + "\n",
              work / f"m{emitters}" / "nominal", expect=("vbase",))
    return run_all([job], kit, label="proof", count=1)[job.key]["vbase"]


def simulate(kit, emitters, resistor, current, work, first_seed):
    vbase = round(base_voltage(kit, emitters, resistor, current, work), 6)
    jobs = []
    for seed in range(first_seed, first_seed + SEEDS):
        lines = netlist(kit, emitters, resistor, True, vbase, seed)
        lines += [".control", "set numdgt=12", "op"] + measure_lines(emitters) + [".endc", ".end"]
        jobs.append(Job(("proof", f"M = {emitters}", f"seed {seed}"), "\n".join(lines) + "\n",
                        work / f"m{emitters}" / f"seed_{seed}", expect=tuple(names(emitters))))
    results = run_all(jobs, kit, label=f"proof M = {emitters}")
    return vbase, [results[job.key] for job in jobs]


# ============================================================================
# Deviations and comparison
# ============================================================================

def deviations(figures, emitters, vbase):
    """Each unit's dIC/IC, dIS/IS, dalphaF/alphaF and dR/R against the run's mean."""
    thermal = relation.thermal_voltage()
    collector, emitter_current, emitter_v = [], [], []
    for unit in range(1, UNITS + 1):
        ic = sum(figures[f"ic{unit}_{device}"] for device in range(1, emitters + 1))
        ib = sum(figures[f"ib{unit}_{device}"] for device in range(1, emitters + 1))
        collector.append(ic)
        emitter_current.append(ic + ib)
        emitter_v.append(figures[f"ve{unit}"])
    collector, emitter_current, emitter_v = map(np.array, (collector, emitter_current, emitter_v))
    resistance = emitter_v / emitter_current
    alpha = collector / emitter_current
    saturation = collector * np.exp(-(vbase - emitter_v) / thermal)
    relative = {name: values / values.mean() - 1 for name, values in
                (("ic", collector), ("is", saturation), ("alpha", alpha), ("r", resistance))}
    gm_r = collector.mean() * resistance.mean() / thermal
    return relative, gm_r, alpha.mean()


def pooled(values, runs):
    """Sigma of deviations taken against each run's own mean."""
    values = np.asarray(values)
    return math.sqrt(float(np.sum(values ** 2)) / (runs * (UNITS - 1)))


def compare(runs, emitters, vbase):
    simulated, residual, parts = [], [], {"is": [], "alpha": [], "r": []}
    for figures in runs:
        relative, gm_r, alpha = deviations(figures, emitters, vbase)
        predicted = relation.predict(gm_r, alpha, relative["is"], relative["alpha"], relative["r"])
        simulated.append(relative["ic"])
        residual.append(predicted - relative["ic"])
        for name in parts:
            parts[name].append(relative[name])
    count = len(runs)
    return {"samples": count * UNITS,
            "simulated_sigma": pooled(np.concatenate(simulated), count),
            "residual_rms": pooled(np.concatenate(residual), count),
            "sigma_is": pooled(np.concatenate(parts["is"]), count),
            "sigma_alpha": pooled(np.concatenate(parts["alpha"]), count),
            "sigma_r": pooled(np.concatenate(parts["r"]), count)}


def decide(printed, simulated, residual, limit=LIMIT):
    """Both figures of the proof: the printed sigma and the sample-by-sample residual."""
    if not (simulated > 0 and math.isfinite(simulated) and math.isfinite(printed)
            and math.isfinite(residual)):
        raise ProofError(f"no sigma to compare: printed {printed}, simulated {simulated}, "
                         f"residual {residual}")
    sigma_ratio = abs(printed / simulated - 1)
    residual_ratio = residual / simulated
    return {"sigma_ratio": sigma_ratio, "residual_ratio": residual_ratio,
            "sigma_passes": sigma_ratio < limit, "residual_passes": residual_ratio < limit}


def second_emitters(chosen):
    return chosen - 2 if chosen > 2 else chosen + 2


def prove(kit, current, printed, work):
    """Run the bench at each emitter count of printed (count to sigma and resistor) and decide."""
    found = {}
    for emitters, (sigma, resistor) in printed.items():
        # each emitter count keeps its own block of seeds
        vbase, runs = simulate(kit, emitters, resistor, current, work,
                               FIRST_SEED + (emitters // 2 - 1) * SEEDS)
        result = compare(runs, emitters, vbase)
        result.update(emitters=emitters, base_v=vbase, printed_sigma=sigma)
        result.update(decide(sigma, result["simulated_sigma"], result["residual_rms"]))
        found[emitters] = result
    return found
