# ----------------------------------------------------------------------------
# sizing.py             unit current source: degeneration and emitter count
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from kutsize.cell import relation
from kutsize.fit import benches, laws
from kutsize.layout import unit as tile
from kutsize.runner import Job, run_all

HEADROOM_V   = 0.4     # I R at typ
SEGMENT_W_UM = 0.5
GRID_UM      = 0.01
PROBE_L_UM   = (5.0, 20.0)
PROBE_V      = 0.1
SEGMENTS     = 99      # most rppd segments in one chain
EMITTERS     = range(2, 17, 2)

NPN_AREA_UM2 = 2 * tile.NPN_HALF_X * (tile.NPN_BELOW + tile.NPN_ABOVE)


class SizingError(Exception):
    pass


# ============================================================================
# Degeneration resistor
# ============================================================================

@dataclass(frozen=True)
class Resistor:
    width: float          # um
    length: float         # um, each segment's body
    segments: int
    body_ohm: float       # one segment's body
    head_ohm: float       # one segment's two heads

    @property
    def ohm(self):
        return self.segments * (self.body_ohm + self.head_ohm)

    @property
    def area_um2(self):
        return self.segments * (self.length + 2 * tile.HEAD) * tile.SEGMENT_PITCH


def resistor_line(kit, work, width=SEGMENT_W_UM):
    """Body ohm per um and head ohm of one rppd segment at typ, from the kit."""
    lines = [f"rppd at w = {width} um, typ", kit.section("cornerRES.lib", "res_typ"), ".temp 27"]
    for index, length in enumerate(PROBE_L_UM):
        lines += [f"V{index} a{index} 0 {PROBE_V}", f"X{index} a{index} 0 0 rppd w={width}u l={length}u"]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"let r{index} = {PROBE_V} / -i(v{index})" for index in range(len(PROBE_L_UM))]
    lines += ["print " + " ".join(f"r{index}" for index in range(len(PROBE_L_UM))), ".endc", ".end"]
    job = Job(("rppd line",), "\n".join(lines) + "\n", work / "rppd_line", expect=("r0", "r1"))
    figures = run_all([job], kit, label="cell", count=1)[job.key]
    slope = (figures["r1"] - figures["r0"]) / (PROBE_L_UM[1] - PROBE_L_UM[0])
    head = figures["r0"] - slope * PROBE_L_UM[0]
    if slope <= 0 or head < 0:
        raise SizingError(f"rppd line at w = {width} um is not a resistor: {figures}")
    return slope, head


def fitted_line(content, width=SEGMENT_W_UM):
    """Body ohm per um and head ohm as resistor_line gives them, from the fit file's nominal R."""
    nominal = {geometry.get("l_um"): geometry.get("R", {}).get("nominal")
               for geometry in content["devices"]["rppd"]["geometries"]
               if geometry.get("w_um") == width}
    try:
        short, long = (float(nominal[length]) for length in PROBE_L_UM)
    except (KeyError, TypeError, ValueError):
        short = long = math.nan
    slope = (long - short) / (PROBE_L_UM[1] - PROBE_L_UM[0])
    head = short - slope * PROBE_L_UM[0]
    if not (slope > 0 and head >= 0):
        lengths = " and ".join(f"{length:g}" for length in PROBE_L_UM)
        raise SizingError(f"the fit file holds no usable nominal rppd R at w = {width} um "
                          f"and l = {lengths} um; run make fit")
    return slope, head


def counts(emitters=None):
    """Emitter counts of the candidates, with the one given."""
    return sorted(set(EMITTERS) | ({emitters} if emitters else set()))


def current_range(line, alpha, emitters=None, headroom=HEADROOM_V):
    """Least and largest LSB current for which every candidate has its resistor.

    The shortest chain is one segment of one grid step, and the longest is
    SEGMENTS segments as long as the narrowest tile allows.
    """
    slope, head = line
    shortest = head + slope * GRID_UM
    longest = SEGMENTS * (head + slope * tile.segment_max(min(counts(emitters))))
    return headroom * alpha / longest, headroom * alpha / shortest


def choose_resistor(slope, head, current, emitters, width=SEGMENT_W_UM, headroom=HEADROOM_V):
    """The largest R with I R within the headroom, in the fewest segments that fit the tile."""
    budget = headroom / current
    longest = tile.segment_max(emitters)
    for segments in range(1, SEGMENTS + 1):
        length = math.floor(((budget / segments - head) / slope) / GRID_UM + 1e-9) * GRID_UM
        if 0 < length <= longest:
            return Resistor(width, round(length, 4), segments, slope * length, head)
    raise SizingError(f"no chain of 1 to {SEGMENTS} rppd segments at w = {width} um, each "
                      f"{GRID_UM:g} to {longest:g} um long, gives {budget:.4g} ohm")


# ============================================================================
# Terms of one candidate
# ============================================================================

def resistor_sigma(content, resistor):
    """sigma(dR/R) of the whole chain, heads included, with its interval."""
    record = content["devices"]["rppd"]["parameters"]["R"]
    geometry = {"w_um": resistor.width, "l_um": resistor.length,
                "area_um2": resistor.width * resistor.length}
    value, bounds = laws.sigma(record, geometry)
    scale = resistor.body_ohm / (math.sqrt(resistor.segments) * (resistor.body_ohm + resistor.head_ohm))
    return value * scale, tuple(bound * scale for bound in bounds)


def npn_sigma(content, parameter, count):
    record = content["devices"]["npn13G2"]["parameters"][parameter]
    return laws.sigma(record, {"nx": 1, "area_um2": benches.EMITTER_UM2}, count)


def alpha_nominal(content):
    single = next(g for g in content["devices"]["npn13G2"]["geometries"]
                  if g.get("nx") == 1 and g.get("count") == 1)
    return single["alphaF"]["nominal"]


def candidate(content, resistor, emitters, current, required, dominance, margin):
    alpha = alpha_nominal(content)
    gm_r = current * resistor.ohm / relation.thermal_voltage()
    sigma_is, (_, is_high) = npn_sigma(content, "IS", emitters)
    sigma_alpha, _ = npn_sigma(content, "alphaF", emitters)
    sigma_r, (r_low, _) = resistor_sigma(content, resistor)
    found = relation.terms(gm_r, alpha, sigma_is, sigma_alpha, sigma_r)
    bounded = relation.terms(gm_r, alpha, is_high, 0.0, r_low)
    ratio = found["resistor"] / found["is"]
    ratio_bound = bounded["resistor"] / bounded["is"]
    return {
        "emitters": emitters, "gm_r": gm_r, "alpha": alpha,
        "is_term": found["is"], "alpha_term": found["alpha"], "resistor_term": found["resistor"],
        "sigma": found["total"], "ratio": ratio, "ratio_bound": ratio_bound,
        "margin": required / found["total"],
        "dominates": ratio_bound >= dominance, "meets": found["total"] * margin <= required,
        "area_um2": emitters * NPN_AREA_UM2 + resistor.area_um2,
    }


def choose(content, line, current, required, dominance, margin, emitters=None):
    """The smallest even emitter count that meets both rules, or the one given, and every candidate.

    The resistor of each candidate is the largest within the headroom, in segments
    that fit its own tile, whose width follows the emitter count.
    """
    slope, head = line
    alpha = alpha_nominal(content)
    table = []
    for count in counts(emitters):
        resistor = choose_resistor(slope, head, current / alpha, count)
        row = candidate(content, resistor, count, current, required, dominance, margin)
        row["resistor"] = resistor
        table.append(row)
    if emitters:
        return next(row for row in table if row["emitters"] == emitters), table
    chosen = next((row for row in table if row["dominates"] and row["meets"]), None)
    if chosen is None:
        raise SizingError(f"no even emitter count up to {EMITTERS[-1]} gives a resistor term "
                          f"{dominance} times the IS term within the required sigma")
    return chosen, table
