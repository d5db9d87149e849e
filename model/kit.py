import os
import re
from pathlib import Path

MISMATCH = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")
PARAMETERS = ["delvto", "factuo", "dw", "dl"]


class KitError(Exception):
    pass


def mismatch_coefficients(path=None):
    """The kit's sg13_hv mismatch coefficients, {'nmos': {...}, 'pmos': {...}}."""
    if path is None:
        if "PDK_ROOT" not in os.environ:
            raise KitError("PDK_ROOT is not set")
        path = Path(os.environ["PDK_ROOT"]) / MISMATCH
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    found = {}
    for match in re.finditer(r"^\.param\s+sg13g2_hv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)", path.read_text(), re.M):
        found.setdefault(match[1], {})[match[2]] = float(match[3])
    for kind in ["nmos", "pmos"]:
        missing = [name for name in PARAMETERS if name not in found.get(kind, {})]
        if missing:
            raise KitError(f"{path}: no {kind} coefficient {missing[0]}")
    return found


def device_sigmas(coefficients, kind, width, length):
    """One-sigma shifts of a device of total width and length (m), as the kit draws them.

    The threshold and mobility factor scale with the gate area in um2, and the width and
    length shifts are absolute:
        sigma_vth = delvto_mm / sqrt(W L),  sigma_factuo = factuo_mm / sqrt(W L)
    """
    if width <= 0 or length <= 0:
        raise KitError(f"device size {width} x {length} is not positive")
    area = width * length * 1e12
    kit = coefficients[kind]
    return {"vth": kit["delvto"] / area ** 0.5, "beta": kit["factuo"] / area ** 0.5,
            "width": kit["dw"], "length": kit["dl"]}
