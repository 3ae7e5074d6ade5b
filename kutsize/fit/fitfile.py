# ----------------------------------------------------------------------------
# fitfile.py            the fit file: writing, reading and checking
# ----------------------------------------------------------------------------

import json
import math
import os
import tempfile
from pathlib import Path

from kutsize.files import read_json
from kutsize.fit.laws import LAWS

DEFAULT = Path("tests/cases/fit_sg13g2.json")
DIGITS = 6


class FitFileError(Exception):
    pass


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def write(path, content):
    """Write the whole file or nothing: a temporary file beside it is renamed."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(rounded(content), indent=1) + "\n"
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# ============================================================================
# Reading
# ============================================================================

def load(path, kit=None):
    """Read and check a fit file; with a kit, its version must match."""
    path = Path(path)
    content = read_json(path, FitFileError, "fit file", "; run make fit")
    check(content, path)
    if kit is not None:
        if content["kit"] != kit.name:
            raise FitFileError(f"fit file {path} is for kit {content['kit']}, not {kit.name}")
        if content["kit_version"] != kit.version():
            raise FitFileError(f"fit file {path} was made with kit version {content['kit_version']}, "
                               f"and the installed kit is {kit.version()}; run make fit again")
    return content


def need(condition, path, where, what):
    if not condition:
        raise FitFileError(f"fit file {path}: {where} {what}")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check(content, path):
    need(isinstance(content, dict), path, "top level", "is not an object")
    for key in ("kit", "kit_version", "command"):
        need(isinstance(content.get(key), str), path, key, "is missing")
    for key in ("seed", "runs"):
        need(isinstance(content.get(key), int), path, key, "is missing")
    devices = content.get("devices")
    need(isinstance(devices, dict) and devices, path, "devices", "is missing or empty")
    for name, device in devices.items():
        where = f"devices.{name}"
        need(isinstance(device, dict), path, where, "is not an object")
        parameters = device.get("parameters")
        need(isinstance(parameters, dict) and parameters, path, f"{where}.parameters", "is missing")
        geometries = device.get("geometries")
        need(isinstance(geometries, list) and geometries, path, f"{where}.geometries", "is missing")
        for parameter, record in parameters.items():
            check_parameter(record, path, f"{where}.parameters.{parameter}")
            for geometry in geometries:
                raw = geometry.get(parameter) if isinstance(geometry, dict) else None
                need(isinstance(raw, dict) and all(number(raw.get(key)) for key in
                                                   ("mean", "sigma", "samples")),
                     path, f"{where}.geometries", f"lack the raw figures of {parameter}")


def check_parameter(record, path, where):
    need(isinstance(record, dict), path, where, "is not an object")
    law = record.get("law")
    need(law in LAWS, path, where, f"has unknown law {law!r}; known laws are {', '.join(LAWS)}")
    coefficients = record.get("coefficients")
    need(isinstance(coefficients, dict), path, where, "has no coefficients")
    for name in LAWS[law].coefficients:
        entry = coefficients.get(name)
        need(isinstance(entry, dict), path, where, f"lacks coefficient {name}")
        interval = entry.get("interval")
        need(number(entry.get("value")) and entry["value"] >= 0, path, f"{where}.{name}",
             "has no non-negative value")
        need(isinstance(interval, list) and len(interval) == 2 and all(map(number, interval))
             and 0 <= interval[0] <= interval[1], path, f"{where}.{name}", "has no ordered interval")
        need(isinstance(entry.get("unit"), str), path, f"{where}.{name}", "has no unit")
    size = len(LAWS[law].coefficients)
    squares, covariance = record.get("squares"), record.get("covariance")
    need(isinstance(squares, list) and len(squares) == size and all(map(number, squares)),
         path, where, f"has no {size} squared coefficients")
    need(isinstance(covariance, list) and len(covariance) == size
         and all(isinstance(row, list) and len(row) == size and all(map(number, row))
                 for row in covariance), path, where, f"has no {size} x {size} covariance")
    need(isinstance(record.get("law_fits"), bool), path, where, "does not say whether its law fits")
    for name, square in zip(LAWS[law].coefficients, squares):
        root = math.sqrt(max(square, 0.0))
        need(abs(coefficients[name]["value"] - root) <= 1e-4 * root + 1e-15, path, f"{where}.{name}",
             "disagrees with its squared coefficient")
