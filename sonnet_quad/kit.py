import functools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_NM = 5


class KitError(RuntimeError):
    pass


# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "PolyRes": (128, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


def pdk_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit} under PDK_ROOT ({root})")
    return path


def model_dir(kit=KIT):
    return pdk_root(kit) / "libs.tech" / "ngspice" / "models"


@functools.lru_cache(maxsize=None)
def pcell_library():
    base = pdk_root() / "libs.tech" / "klayout" / "python"
    for folder in (base, base / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    return library


# MODEL CONSTANTS
def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path.name}: {error}") from error


def _section(text, name):
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"section {name} missing")
    return match.group(1)


def _param(text, name, where):
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise KitError(f"{name} not found in {where}")
    return float(match.group(1))


@dataclass(frozen=True)
class Passives:
    rsh_rppd: float          # ohm/sq, typical
    rppd_dw_subckt: float    # m, added to w in the rppd subcircuit
    rppd_dw_model: float     # m, added again by the r3_cmc card (xw)
    rppd_rzspec: float       # ohm*m, end resistance per width
    cmim_area: float         # F/m^2, typical
    cmim_perimeter: float    # F/m


@functools.lru_cache(maxsize=None)
def passives():
    models = model_dir()
    corner_res = _section(_read(models / "cornerRES.lib"), "res_typ")
    corner_cap = _section(_read(models / "cornerCAP.lib"), "cap_typ")
    resistors = _read(models / "resistors_mod.lib")
    rppd = re.search(r"\.subckt rppd .*?\.model res_rppd r3_cmc(.*?)(?:\n\s*\n|\.model|\.ends)", resistors, re.S | re.I)
    if not rppd:
        raise KitError("rppd subcircuit not found in resistors_mod.lib")
    capacitors = _read(models / "capacitors_mod.lib")
    core = re.search(r"\.model cmim_core C \(([^)]*)\)", capacitors)
    if not core:
        raise KitError("cmim_core model not found in capacitors_mod.lib")
    subckt = rppd.group(0)
    weff = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", subckt)
    if not weff:
        raise KitError("rppd weff not found")
    return Passives(
        rsh_rppd=_param(corner_res, "rsh_rppd", "cornerRES.lib res_typ"),
        rppd_dw_subckt=float(weff.group(1)),
        rppd_dw_model=_param(rppd.group(1), "xw", "res_rppd") * 1e-6,
        rppd_rzspec=_param(subckt, "rzspec", "rppd"),
        cmim_area=_param(corner_cap, "cap_carea", "cornerCAP.lib cap_typ"),
        cmim_perimeter=_param(core.group(1), "CJSW", "cmim_core"),
    )


# DEVICE VALUES
def snap(value_um, step_nm=GRID_NM):
    return round(value_um * 1000 / step_nm) * step_nm / 1000


def rppd_resistance(w_um, l_um, bends=0):
    """Typical resistance of an unbent rppd, body plus both ends."""
    if bends:
        raise KitError("bent rppd units are not used")
    kit = passives()
    w = w_um * 1e-6
    width = w + kit.rppd_dw_subckt + kit.rppd_dw_model
    return kit.rsh_rppd * l_um * 1e-6 / width + 2 * kit.rppd_rzspec / w


def rppd_length(r_ohm, w_um):
    kit = passives()
    w = w_um * 1e-6
    body = r_ohm - 2 * kit.rppd_rzspec / w
    if body <= 0:
        raise KitError(f"{r_ohm} ohm is below the end resistance of a {w_um} um rppd")
    width = w + kit.rppd_dw_subckt + kit.rppd_dw_model
    return snap(body * width / kit.rsh_rppd * 1e6)


def cmim_capacitance(w_um, l_um):
    """Typical capacitance in fF. The kit scales w and l to plain numbers of um."""
    kit = passives()
    return (kit.cmim_area * w_um * l_um + kit.cmim_perimeter * 2 * (w_um + l_um)) * 1e15


def cmim_side(c_ff):
    kit = passives()
    area = kit.cmim_area
    perimeter = 4 * kit.cmim_perimeter
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * c_ff * 1e-15)) / (2 * area)
    # an even number of grid steps keeps the unit centre on the grid
    return snap(side, 2 * GRID_NM)
