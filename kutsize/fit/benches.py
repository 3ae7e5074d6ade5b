# ----------------------------------------------------------------------------
# benches.py            single-device mismatch benches and their geometries
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

INSTANCES = 16
TEMP = 27

# npn13G2 emitter of the kit's PCell defaults, le = 0.9 um, we = 0.07 um
EMITTER_UM2 = 0.9 * 0.07
NPN_VBE = 0.731          # about 10 uA per emitter at typ
NPN_VCE = 1.0

RES_V = 0.1

# diode-connected MOS at I and 4 I, so the overdrive doubles
MOS_STEP = 4.0


@dataclass(frozen=True)
class Geometry:
    name: str
    w: float = 0.0       # um
    l: float = 0.0       # um
    nx: int = 1
    count: int = 1

    @property
    def area(self):
        if self.w:
            return self.w * self.l
        return self.nx * EMITTER_UM2

    def record(self):
        if self.w:
            return {"name": self.name, "w_um": self.w, "l_um": self.l, "area_um2": self.area}
        return {"name": self.name, "nx": self.nx, "count": self.count,
                "area_um2": round(self.area, 6)}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # npn, res or mos
    library: str
    section: str         # nominal section; mismatch is section + "_mismatch"
    geometries: tuple
    parameters: tuple
    current: float = 0.0  # A per square at the lower point, MOS only


def npn_geometries():
    singles = tuple(Geometry(f"nx{nx}", nx=nx) for nx in (1, 2, 4, 8))
    groups = tuple(Geometry(f"group{count}", count=count) for count in (2, 4))
    return singles + groups


def res_geometries():
    pairs = [(0.5, 5), (0.5, 10), (0.5, 20), (0.5, 40), (1, 5), (1, 10), (1, 40),
             (2, 5), (2, 10), (2, 20), (2, 40)]
    return tuple(Geometry(f"w{w:g}_l{l:g}", w=w, l=l) for w, l in pairs)


def mos_geometries(pairs):
    return tuple(Geometry(f"w{w:g}_l{l:g}", w=w, l=l) for w, l in pairs)


DEVICES = {
    "npn13G2": Device("npn13G2", "npn", "cornerHBT.lib", "hbt_typ",
                      npn_geometries(), ("IS", "alphaF")),
    "rppd": Device("rppd", "res", "cornerRES.lib", "res_typ",
                   res_geometries(), ("R",)),
    "sg13_lv_nmos": Device("sg13_lv_nmos", "mos", "cornerMOSlv.lib", "mos_tt",
                           mos_geometries([(1, 0.5), (4, 0.5), (4, 2), (16, 4)]),
                           ("Vt", "beta"), current=5e-6),
    "sg13_hv_nmos": Device("sg13_hv_nmos", "mos", "cornerMOShv.lib", "mos_tt",
                           mos_geometries([(2, 0.5), (8, 0.5), (8, 2), (16, 4)]),
                           ("Vt", "beta"), current=2e-6),
}

RESISTORS = ("rppd",)


# ============================================================================
# Decks
# ============================================================================

def deck(kit, device, geometry, seed=None):
    """One netlist of INSTANCES devices; seed None gives the nominal section."""
    section = device.section if seed is None else device.section + "_mismatch"
    kind = "nominal" if seed is None else f"seed {seed}"
    lines = [f"{device.name} mismatch bench, {geometry.name}, {kind}",
             kit.section(device.library, section)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {TEMP}")
    lines += BODY[device.kind](device, geometry)
    names = figure_names(device)
    lines += [".control", "set numdgt=12", "op" if device.kind != "mos" else "dc vstep 1 4 3"]
    lines += MEASURE[device.kind]()
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def npn_body(device, geometry):
    lines = []
    for k in range(1, INSTANCES + 1):
        lines += [f"VC{k} c{k} 0 {NPN_VCE}", f"VB{k} b{k} 0 {NPN_VBE}"]
        lines += [f"XQ{k}_{j} c{k} b{k} 0 0 npn13G2 Nx={geometry.nx}"
                  for j in range(1, geometry.count + 1)]
    return lines


def res_body(device, geometry):
    lines = []
    for k in range(1, INSTANCES + 1):
        lines += [f"V{k} a{k} 0 {RES_V}",
                  f"XR{k} a{k} 0 0 rppd w={geometry.w}u l={geometry.l}u"]
    return lines


def mos_body(device, geometry):
    current = device.current * geometry.w / geometry.l
    lines = ["Vstep step 0 1"]
    for k in range(1, INSTANCES + 1):
        lines += [f"B{k} 0 d{k} I=v(step)*{current:.6e}",
                  f"XM{k} d{k} d{k} 0 0 {device.name} w={geometry.w}u l={geometry.l}u"]
    return lines


def npn_measure():
    return [line for k in range(1, INSTANCES + 1)
            for line in (f"let ic{k} = -i(vc{k})", f"let ib{k} = -i(vb{k})")]


def res_measure():
    return [f"let i{k} = -i(v{k})" for k in range(1, INSTANCES + 1)]


def mos_measure():
    return [line for k in range(1, INSTANCES + 1)
            for line in (f"let vlow{k} = v(d{k})[0]", f"let vhigh{k} = v(d{k})[1]")]


BODY = {"npn": npn_body, "res": res_body, "mos": mos_body}
MEASURE = {"npn": npn_measure, "res": res_measure, "mos": mos_measure}
PREFIXES = {"npn": ("ic", "ib"), "res": ("i",), "mos": ("vlow", "vhigh")}


def figure_names(device):
    return [f"{prefix}{k}" for k in range(1, INSTANCES + 1) for prefix in PREFIXES[device.kind]]


# ============================================================================
# Per-instance parameters
# ============================================================================

def npn_values(figures, geometry):
    """IS stands as IC, to which it is proportional at the forced VBE."""
    values = {"IS": [], "alphaF": []}
    for k in range(1, INSTANCES + 1):
        collector, base = figures[f"ic{k}"], figures[f"ib{k}"]
        values["IS"].append(collector)
        values["alphaF"].append(collector / (collector + base))
    return values


def res_values(figures, geometry):
    return {"R": [RES_V / figures[f"i{k}"] for k in range(1, INSTANCES + 1)]}


def mos_values(figures, geometry, current):
    """Vt and beta from the square law through the two diode points."""
    low = current * geometry.w / geometry.l
    high = low * MOS_STEP
    values = {"Vt": [], "beta": []}
    for k in range(1, INSTANCES + 1):
        slope = (figures[f"vhigh{k}"] - figures[f"vlow{k}"]) / (math.sqrt(high) - math.sqrt(low))
        values["beta"].append(2 / slope ** 2)
        values["Vt"].append(figures[f"vlow{k}"] - slope * math.sqrt(low))
    return values


def values(device, figures, geometry):
    if device.kind == "npn":
        return npn_values(figures, geometry)
    if device.kind == "res":
        return res_values(figures, geometry)
    return mos_values(figures, geometry, device.current)


# ============================================================================
# rppd heads
# ============================================================================

def head_resistance(kit, width_um):
    """Both contact heads of an rppd, which carry no mismatch, in ohm."""
    text = (kit.models / "resistors_mod.lib").read_text(errors="replace")
    block = re.search(r"^\.subckt rppd\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if block is None:
        raise ValueError("no rppd subcircuit in the kit's resistors_mod.lib")
    spec = re.search(r"rzspec\s*=\s*([-+\d.eE]+)", block.group(1))
    if spec is None:
        raise ValueError("no rzspec in the kit's rppd subcircuit")
    return 2 * float(spec.group(1)) / (width_um * 1e-6)
