# ----------------------------------------------------------------------------
# basecap.py            base-node capacitance and pre-charge charge of VB
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from kutsize.layout import unit as tile
from kutsize.runner import Job, run_all

FREQUENCY = 1e6          # Hz, where the base admittance is capacitive
RAMP      = 1e-9         # s, VB from VSS to its final value
SETTLE    = 40e-9        # s, end of the charge integral
RAIL_W    = tile.BASE_RAIL[1] - tile.BASE_RAIL[0]


class CapacitanceError(Exception):
    pass


# ============================================================================
# Wiring share of a tile
# ============================================================================

def metal2_coefficients(kit):
    """Metal2 area (aF/um2) and perimeter (aF/um) capacitance to substrate, typical variant."""
    path = kit.magic_extract
    text = path.read_text(errors="replace")
    start = text.find("variants ()")
    if start < 0:
        raise CapacitanceError(f"no typical variant in {path}")
    found = {}
    for key in ("defaultareacap", "defaultperimeter"):
        match = re.search(rf"^\s*{key}\s+allm2\s+metal2\s+([\d.]+)\s*$", text[start:], re.M)
        if match is None:
            raise CapacitanceError(f"no {key} of metal2 in {path}")
        found[key] = float(match.group(1))
    return found["defaultareacap"], found["defaultperimeter"]


def wiring_per_tile(kit, emitters):
    """The Metal2 base rail across one tile, in F."""
    area, perimeter = metal2_coefficients(kit)
    length = tile.tile_width(emitters)
    return (length * RAIL_W * area + 2 * length * perimeter) * 1e-18


# ============================================================================
# Device share, by simulation of one unit
# ============================================================================

def deck(kit, corner, unit_text, vbase):
    lines = [f"dac6_unit base node, {corner.name}", *kit.model_lines(corner), f".temp {corner.temp}",
             unit_text,
             f"VB b 0 DC {vbase:.6f} AC 1 PWL(0 0 {RAMP:g} {vbase:.6f})",
             f"VC c 0 {vbase + 0.25:.6f}",
             "XDUT c b 0 dac6_unit",
             # the rppd inner nodes need a shunt to leave a singular first step; 1 pA per volt
             ".option rshunt=1e12",
             ".control", "set numdgt=12",
             "op", "let ib = -i(vb)", "print ib",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let cap = imag(-i(vb)) / (2 * pi * {FREQUENCY:g})", "print cap",
             f"tran {RAMP / 100:g} {SETTLE:g}",
             f"meas tran flow integ i(vb) from=0 to={SETTLE:g}",
             "let charge = -flow", "print charge",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_share(kit, corners, unit_text, bases, work):
    """Small-signal base capacitance and pre-charge charge of one unit, by corner."""
    jobs = [Job(("base node", corner.name), deck(kit, corner, unit_text, bases[corner.name]),
                Path(work) / corner.name, expect=("cap", "charge", "ib")) for corner in corners]
    results = run_all(jobs, kit, label="base node")
    found = {}
    for corner in corners:
        figures = results[("base node", corner.name)]
        found[corner.name] = settled(figures, corner.name)
    return found


def settled(figures, where):
    """The charge without the base's DC current, which flows from the ramp's middle on."""
    charge = figures["charge"] - figures["ib"] * (SETTLE - RAMP / 2)
    if not figures["cap"] > 0 or not charge > 0:
        raise CapacitanceError(f"base node at {where}: capacitance {figures['cap']} F "
                               f"and charge {charge} C are not both positive")
    return {"cap": figures["cap"], "charge": charge, "ib": figures["ib"]}


def array(device, wiring, vbase, tiles):
    """Whole-array figures from one unit's share and one tile's wiring."""
    return {"tiles": tiles,
            "device_cap": device["cap"], "wiring_cap": wiring,
            "cap": tiles * (device["cap"] + wiring),
            "device_charge": device["charge"], "wiring_charge": wiring * vbase,
            "charge": tiles * (device["charge"] + wiring * vbase)}
