# ------------------------------------------------------------------------------
# corners.py    process, supply and temperature corners of the block checks
# ------------------------------------------------------------------------------
"""One corner source for the block checks run outside signoff.

tt, ss and ff are read from the sign-off limits, so the checks and signoff
can never disagree. The crossings are the extra points that the corners
leave out: slow and cold, fast and hot at the low supply, and the passives
spread against the transistors.
"""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "snepll.limits.toml"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
#             name          process  vdd    temp  rscale cscale
CROSSINGS = {
    "ss_cold":   ("ss",     0.665,  -40,   1.2,   1.2),
    "ff_hot":    ("ff",     0.665,  125,   0.8,   0.8),
    "ss_plow":   ("ss",     0.665,  125,   0.8,   0.8),
    "ff_phigh":  ("ff",     0.735,  -40,   1.2,   1.2),
}


class CornerError(Exception):
    pass


def signoff_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corners from {path}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            params = entry["params"]
            corners[entry["name"]] = {
                "process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                "rscale": float(params["rscale"]), "cscale": float(params["cscale"]),
                "cwire": float(params["cwire"]),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corner entry in {path} is incomplete: {error}") from None
    if not {"tt", "ss", "ff"} <= corners.keys():
        raise CornerError(f"{path} lacks one of the corners tt, ss and ff")
    return corners


def all_corners(path=LIMITS):
    """The sign-off corners and the crossings, by name."""
    corners = signoff_corners(path)
    cwire = corners["tt"]["cwire"]
    for name, (process, vdd, temp, rscale, cscale) in CROSSINGS.items():
        corners[name] = {"process": process, "vdd": vdd, "temp": float(temp),
                         "rscale": rscale, "cscale": cscale, "cwire": cwire}
    return corners


def models(corner, pdk_root):
    """The kit's model card for the corner's process."""
    path = Path(pdk_root) / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not path.exists():
        raise CornerError(f"no model card {path}")
    return path
