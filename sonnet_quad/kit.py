import ast
import functools
import json
import math
import operator
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


# LAYERS
LAYERS = {
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "nSD": (7, 0),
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
    "HeatRes": (52, 0),
    "EXTBlock": (111, 0),
    "SalBlock": (28, 0),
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

    # The library writes a preprocessed module under the temporary folder by a fixed name
    # and deletes it, so two builds at once race on the file. Each import gets its own folder.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sonnet_quad_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        except ImportError as error:
            raise KitError(f"the kit's PCell library does not load from {base}: {error}") from None
        finally:
            tempfile.tempdir = shared

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    return library


# DESIGN RULES
TECH_FILE = "sg13g2_tech.json"
_LENGTH_UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3}      # PCell length suffixes, in um


@functools.lru_cache(maxsize=None)
def rules():
    """The techParams of the kit's PCell library, which holds its design rules in um."""
    path = pdk_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / TECH_FILE
    try:
        params = json.loads(_read(path))["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"cannot read the techParams of {TECH_FILE}: {error}") from None
    if not isinstance(params, dict):
        raise KitError(f"the techParams of {TECH_FILE} are not a table")
    return params


def rule(name):
    """A plain number of the technology file."""
    value = rules().get(name)
    if value is None:
        raise KitError(f"{TECH_FILE} has no rule {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{TECH_FILE}: {name} is {value!r}, not a number")
    return value


def rule_um(name):
    """A length of the technology file in um, written as a number of um or with a unit (0.50u, 1m)."""
    value = rules().get(name)
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([unm])\s*", value)
        if not match:
            raise KitError(f"{TECH_FILE}: {name} is {value!r}, not a length")
        return float(match.group(1)) * _LENGTH_UNITS[match.group(2)]
    return float(rule(name))


def rule_nm(name):
    """A length of the technology file in whole nm."""
    value = rule_um(name) * 1000
    if abs(value - round(value)) > 1e-6:
        raise KitError(f"{TECH_FILE}: {name} is not a whole number of nm")
    return round(value)


# MODEL CONSTANTS
def _read(path, encoding="utf-8"):
    try:
        return path.read_text(encoding=encoding)
    except (OSError, UnicodeDecodeError) as error:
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
    rsh_rppd: float          # ohm/sq
    rppd_dw_subckt: float    # m, subcircuit weff offset
    rppd_dw_model: float     # m, added again by r3_cmc
    rppd_rzspec: float       # ohm*m, end resistance times w
    rppd_lhead: float        # m, head length for capacitance
    rppd_cax: float          # F/um2, per end
    rppd_cpx: float          # F/um, per end
    rppd_tc1: float          # 1/K, sheet resistance
    rppd_tc2: float          # 1/K2
    rppd_tc1_ends: float     # 1/K, end resistance
    cmim_area: float         # F/m^2
    cmim_perimeter: float    # F/m
    cmim_tc1: float          # 1/K
    cmim_tc2: float          # 1/K2


# Corner files give some values as products, such as 0.9*1.5E-15.
_NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
_PRODUCT = re.compile(rf"^({_NUMBER})(?:\s*\*\s*({_NUMBER}))*$")


def _value(text, where):
    text = text.strip()
    if not _PRODUCT.match(text):
        raise KitError(f"cannot read the value {text!r} in {where}")
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def _expression_param(text, name, where):
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE*\s]+?)(?:\s*$|\s+\w+\s*=)", text, re.M)
    if not match:
        raise KitError(f"{name} not found in {where}")
    return _value(match.group(1), f"{where} ({name})")


RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")


@functools.lru_cache(maxsize=None)
def passives(res="res_typ", cap="cap_typ"):
    if res not in RES_CORNERS:
        raise KitError(f"unknown rppd corner {res!r} (expected {', '.join(RES_CORNERS)})")
    if cap not in CAP_CORNERS:
        raise KitError(f"unknown cmim corner {cap!r} (expected {', '.join(CAP_CORNERS)})")
    models = model_dir()
    corner_res = _section(_read(models / "cornerRES.lib"), res)
    corner_cap = _section(_read(models / "cornerCAP.lib"), cap)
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
        rsh_rppd=_expression_param(corner_res, "rsh_rppd", f"cornerRES.lib {res}"),
        rppd_dw_subckt=float(weff.group(1)),
        rppd_dw_model=_param(rppd.group(1), "xw", "res_rppd") * 1e-6,
        rppd_rzspec=_param(subckt, "rzspec", "rppd"),
        rppd_lhead=_param(subckt, "lhead", "rppd"),
        rppd_cax=_param(subckt, "cax", "rppd"),
        rppd_cpx=_param(subckt, "cpx", "rppd"),
        rppd_tc1=_param(rppd.group(1), "tc1", "res_rppd"),
        rppd_tc2=_param(rppd.group(1), "tc2", "res_rppd"),
        rppd_tc1_ends=_param(rppd.group(1), "tc1rc", "res_rppd"),
        cmim_area=_expression_param(corner_cap, "cap_carea", f"cornerCAP.lib {cap}"),
        cmim_perimeter=_param(core.group(1), "CJSW", "cmim_core"),
        cmim_tc1=_param(core.group(1), "TC1", "cmim_core"),
        cmim_tc2=_param(core.group(1), "TC2", "cmim_core"),
    )


# DEVICE VALUES
def grid_nm():
    return rule_nm("grid")


def snap(value_um, step_nm=None):
    step_nm = step_nm or grid_nm()
    return round(value_um * 1000 / step_nm) * step_nm / 1000


TNOM = 27.0                 # deg C, ngspice default


def rppd_resistance(w_um, l_um, res="res_typ", temp=TNOM):
    """Resistance of an unbent rppd, body plus both ends."""
    kit = passives(res)
    w = w_um * 1e-6
    width = w + kit.rppd_dw_subckt + kit.rppd_dw_model
    rise = temp - TNOM
    body = kit.rsh_rppd * l_um * 1e-6 / width * (1 + kit.rppd_tc1 * rise + kit.rppd_tc2 * rise ** 2)
    ends = 2 * kit.rppd_rzspec / w * (1 + kit.rppd_tc1_ends * rise)
    return body + ends


def rppd_end_capacitance(w_um, l_um):
    """Substrate capacitance at each end of an unbent rppd in F (postsim=0)."""
    kit = passives()
    head = kit.rppd_lhead * 1e6
    area = 0.5 * (l_um + head) * w_um
    perimeter = l_um + head + w_um
    return kit.rppd_cax * area + kit.rppd_cpx * perimeter


def rppd_length(r_ohm, w_um):
    kit = passives()
    w = w_um * 1e-6
    body = r_ohm - 2 * kit.rppd_rzspec / w
    if body <= 0:
        raise KitError(f"{r_ohm} ohm is below the end resistance of a {w_um} um rppd")
    width = w + kit.rppd_dw_subckt + kit.rppd_dw_model
    return snap(body * width / kit.rsh_rppd * 1e6)


# RHIGH
@dataclass(frozen=True)
class Rhigh:
    res: str
    rsh: float               # ohm/sq at the corner
    dw_subckt: float         # m, weff offset of the subcircuit
    dw_model: float          # m, xw of the card, added again by r3_cmc
    rzspec: float            # ohm*m, end resistance times w
    lhead: float             # m, head length for capacitance
    cax: float               # F/um2, per end
    cpx: float               # F/um, per end
    tc1: float               # 1/K, body
    tc2: float               # 1/K2
    tc1_ends: float          # 1/K, ends
    tc2_ends: float          # 1/K2


def _law(text, pattern, what):
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        raise KitError(f"rhigh subcircuit: {what} not as expected")
    return match


@functools.lru_cache(maxsize=None)
def rhigh_model(res="res_typ"):
    """The rhigh subcircuit and its r3_cmc card at a resistor corner."""
    if res not in RES_CORNERS:
        raise KitError(f"unknown rhigh corner {res!r} (expected {', '.join(RES_CORNERS)})")
    models = model_dir()
    corner = _section(_read(models / "cornerRES.lib"), res)
    text = _read(models / "resistors_mod.lib")
    subckt = re.search(r"^\.subckt\s+rhigh\s+1\s+2\s+bn\s*$(.*?)^\.ends\s+rhigh\b", text, re.M | re.S | re.I)
    if not subckt:
        raise KitError("rhigh subcircuit not found in resistors_mod.lib")
    body = subckt.group(1)
    params = re.match(r"\s*\.param\b(.*?)^(?!\+)", body, re.M | re.S | re.I)
    card = re.search(r"^\.model\s+rmod_rhigh\s+r3_cmc\s*$(.*?)^(?!\+)", body, re.M | re.S | re.I)
    if not params or not card:
        raise KitError("rhigh parameters or rmod_rhigh card not found in resistors_mod.lib")
    params, card = params.group(1), card.group(1)

    # The sums below hold for an unbent device without post-layout corrections only,
    # so every law they rest on is checked in the kit's text first.
    laws = (
        (params, r"^\+?\s*postsim\s*=\s*0\s*$", "postsim default"),
        (params, r"\bleff\s*=\s*\(b\+1\)\*l\+", "leff law"),
        (params, r"\brz\s*=\s*rzspec/w\b", "rz law"),
        (params, r"\ba0\s*=\s*0\.5\*\(leff\+lhead\)\*w\b", "end area law"),
        (params, r"\bp0\s*=\s*leff\+lhead\+w\b", "end perimeter law"),
        (body, r"^NR1\s+1\s+bn\s+2\s+dt\s+rmod_rhigh\s+L=leff\s+W=weff\b", "NR1 instance"),
        (body, r"^\+\s*a1=a\s+a2=a\s*$", "end areas"),
        (body, r"^\+\s*p1=p\s+p2=p\s*$", "end perimeters"),
        (body, r"^\+\s*c1=1\s+c2=1\s*$", "contact counts"),
        (card, r"^\+\s*rsh\s*=\s*rsh_rhigh\s*$", "rsh of the card"),
        (card, r"^\+\s*rc\s*=\s*rz\s*$", "rc of the card"),
        (card, r"^\+\s*ca\s*=\s*cax\s*$", "ca of the card"),
        (card, r"^\+\s*cp\s*=\s*cpx\s*$", "cp of the card"),
    )
    for text, pattern, what in laws:
        _law(text, pattern, what)
    weff = _law(params, r"\bweff\s*=\s*w\s*([-+])\s*(\S+)\s*$", "weff law")
    offset = _value(weff.group(2), "rhigh weff")
    return Rhigh(
        res=res,
        rsh=_expression_param(corner, "rsh_rhigh", f"cornerRES.lib {res}"),
        dw_subckt=-offset if weff.group(1) == "-" else offset,
        dw_model=_expression_param(card, "xw", "rmod_rhigh") * 1e-6,
        rzspec=_expression_param(params, "rzspec", "rhigh"),
        lhead=_expression_param(params, "lhead", "rhigh"),
        cax=_expression_param(params, "cax", "rhigh"),
        cpx=_expression_param(params, "cpx", "rhigh"),
        tc1=_expression_param(card, "tc1", "rmod_rhigh"),
        tc2=_expression_param(card, "tc2", "rmod_rhigh"),
        tc1_ends=_expression_param(card, "tc1rc", "rmod_rhigh"),
        tc2_ends=_expression_param(card, "tc2rc", "rmod_rhigh"),
    )


def _rhigh_width(kit, w_um):
    return w_um * 1e-6 + kit.dw_subckt + kit.dw_model


def rhigh_resistance(w_um, l_um, res="res_typ", temp=TNOM):
    """Resistance of an unbent rhigh, body plus both ends."""
    kit = rhigh_model(res)
    width = _rhigh_width(kit, w_um)
    if width <= 0:
        raise KitError(f"a {w_um} um rhigh has no effective width")
    rise = temp - TNOM
    body = kit.rsh * l_um * 1e-6 / width * (1 + kit.tc1 * rise + kit.tc2 * rise ** 2)
    ends = 2 * kit.rzspec / (w_um * 1e-6) * (1 + kit.tc1_ends * rise + kit.tc2_ends * rise ** 2)
    return body + ends


def rhigh_length(r_ohm, w_um):
    """Body length in um of an rhigh of r_ohm at res_typ and 27 C."""
    kit = rhigh_model()
    body = r_ohm - 2 * kit.rzspec / (w_um * 1e-6)
    if body <= 0:
        raise KitError(f"{r_ohm} ohm is below the end resistance of a {w_um} um rhigh")
    width = _rhigh_width(kit, w_um)
    if width <= 0:
        raise KitError(f"a {w_um} um rhigh has no effective width")
    return snap(body * width / kit.rsh * 1e6)


def rhigh_factor(res, temp):
    """A long rhigh at a corner and temperature over its value at res_typ and 27 C."""
    kit = rhigh_model(res)
    rise = temp - TNOM
    return kit.rsh / rhigh_model().rsh * (1 + kit.tc1 * rise + kit.tc2 * rise ** 2)


def rhigh_end_capacitance(w_um, l_um):
    """Substrate capacitance at each end of an unbent rhigh in F (postsim=0)."""
    kit = rhigh_model()
    head = kit.lhead * 1e6
    area = 0.5 * (l_um + head) * w_um
    perimeter = l_um + head + w_um
    return kit.cax * area + kit.cpx * perimeter


def rhigh_limits():
    """Least and greatest drawn (width, length) of an rhigh in um."""
    return ((rule_um("rhigh_minW"), rule_um("rhigh_minL")),
            (rule_um("rhigh_maxW"), rule_um("rhigh_maxL")))


def rhigh_check_size(w_um, l_um):
    (min_w, min_l), (max_w, max_l) = rhigh_limits()
    if not (min_w <= w_um <= max_w and min_l <= l_um <= max_l):
        raise KitError(f"rhigh w={w_um:g} l={l_um:g} um lies outside the kit's "
                       f"w {min_w:g} to {max_w:g} um and l {min_l:g} to {max_l:g} um")


def cmim_temperature(temp=TNOM):
    """A cmim at temp over the same cmim at 27 C."""
    kit = passives()
    rise = temp - TNOM
    return 1 + kit.cmim_tc1 * rise + kit.cmim_tc2 * rise ** 2


def cmim_capacitance(w_um, l_um, cap="cap_typ", temp=TNOM):
    """Capacitance in fF. The kit scales w and l to plain numbers of um."""
    kit = passives(cap=cap)
    plate = kit.cmim_area * w_um * l_um + kit.cmim_perimeter * 2 * (w_um + l_um)
    return plate * cmim_temperature(temp) * 1e15


def cmim_side(c_ff):
    kit = passives()
    area = kit.cmim_area
    perimeter = 4 * kit.cmim_perimeter
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * c_ff * 1e-15)) / (2 * area)
    # An even number of grid steps keeps the unit centre on the grid.
    return snap(side, 2 * grid_nm())


# HBT MODEL CARD
HBT_CORNERS = ("hbt_typ", "hbt_bcs", "hbt_wcs")
HBT_CARD = "sg13g2_hbt_mod.lib"

_ARITHMETIC = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.Pow: operator.pow,
}


def _evaluate(text, names, where):
    """A model-card value: numbers, names, + - * / ** and parentheses. SPICE names ignore case."""
    try:
        tree = ast.parse(text.strip().strip("'").lower(), mode="eval")
    except SyntaxError:
        raise KitError(f"cannot read the value {text!r} in {where}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitError(f"{where}: {text!r} uses {node.id}, which is not defined")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in _ARITHMETIC:
            try:
                return _ARITHMETIC[type(node.op)](value(node.left), value(node.right))
            except (ZeroDivisionError, OverflowError) as error:
                raise KitError(f"{where}: {text!r}: {error}") from None
        raise KitError(f"cannot read the value {text!r} in {where}")

    result = value(tree.body)
    if not isinstance(result, float) or not math.isfinite(result):
        raise KitError(f"{where}: {text!r} is not a finite number")
    return result


_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def _assignments(text):
    return [(name.lower(), value) for name, value in _ASSIGNMENT.findall(text)]


@dataclass(frozen=True)
class Vbic:
    """npn13G2 VBIC values of one device at the corner, Nx applied, before temperature mapping."""
    corner: str
    nx: int
    tnom: float             # deg C
    values: dict            # lower-case card name to value

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name]
        raise AttributeError(name)


HBT_VALUES = ("is", "nf", "nr", "ibei", "nei", "iben", "nen", "ikf", "vef", "ver", "pe", "me", "aje",
              "pc", "mc", "ajc", "fc", "cje", "cbeo", "cjc", "cbco", "cjep", "cjcp", "re", "rbx", "rbi",
              "rcx", "rci", "tf", "ea", "eaie", "eaic", "eane", "xis", "xii", "xin", "tnf", "xre", "xrb",
              "xrc", "rth", "tnom")


@functools.lru_cache(maxsize=None)
def hbt_model(corner="hbt_typ", nx=1, temp=TNOM):
    """The npn13G2 card of the kit evaluated at a corner, for Nx emitters, with temper at temp."""
    if corner not in HBT_CORNERS:
        raise KitError(f"unknown HBT corner {corner!r} (expected {', '.join(HBT_CORNERS)})")

    # corner parameters
    models = model_dir()
    names = {"temper": float(temp)}
    for name, text in _assignments(re.sub(r"^\.param", "", _section(_read(models / "cornerHBT.lib"), corner),
                                          flags=re.M | re.I)):
        names[name] = _evaluate(text, names, f"cornerHBT.lib {corner} ({name})")

    # The HBT card carries Latin-1 comments (micro and degree signs), so it is not read as UTF-8.
    card = _read(models / HBT_CARD, encoding="latin-1")
    subckt = re.search(r"^\.subckt\s+npn13G2\s+c\s+b\s+e\s+bn\s*$(.*?)^\.ends\s+npn13G2\b", card, re.M | re.S | re.I)
    if not subckt:
        raise KitError(f"npn13G2 subcircuit not found in {HBT_CARD}")
    body = subckt.group(1)
    params = re.match(r"\s*\.param\b(.*?)^(?!\+)", body, re.M | re.S | re.I)
    model = re.search(r"^\.model\s+npn13G2_NX_vbic\s+npn\s*$(.*?)^(?!\+)", body, re.M | re.S | re.I)
    if not params or not model:
        raise KitError(f"npn13G2 parameters or model not found in {HBT_CARD}")
    for name, text in _assignments(params.group(1)):
        names[name] = _evaluate(text, names, f"{HBT_CARD} npn13G2 ({name})")
    names["nx"] = float(nx)

    # model values
    values = {}
    for name, text in _assignments(model.group(1)):
        values[name] = _evaluate(text, names, f"{HBT_CARD} npn13G2_NX_vbic ({name})")
    missing = [name for name in HBT_VALUES if name not in values]
    if missing:
        raise KitError(f"{HBT_CARD} npn13G2_NX_vbic lacks {', '.join(missing)}")
    return Vbic(corner, nx, values["tnom"], values)


# MOS CORNERS
MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MOS_KINDS = ("lv", "hv")


@functools.lru_cache(maxsize=None)
def mos_corner(process, kind):
    """(library file, section) of a MOS process corner, checked against the kit's corner file."""
    if process not in MOS_PROCESSES:
        raise KitError(f"unknown MOS corner {process!r} (expected {', '.join(MOS_PROCESSES)})")
    if kind not in MOS_KINDS:
        raise KitError(f"unknown MOS kind {kind!r} (expected {', '.join(MOS_KINDS)})")
    library = f"cornerMOS{kind}.lib"
    section = f"mos_{process}"
    text = _section(_read(model_dir() / library), section)
    if not re.search(rf"^\s*\.include\s+sg13g2_mos{kind}_mod\.lib\s*$", text, re.M | re.I):
        raise KitError(f"{library} {section} does not include the {kind} model card")
    return library, section
