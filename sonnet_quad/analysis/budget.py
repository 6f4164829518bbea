import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import description, kit
from ..compiler import polyphase as compiler
from . import buffer, chain, commutator, parasitics, polyphase, power
from .network import GROUND, series_rc

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "dqdc.yaml"

RF_HZ = chain.WANTED_HZ
IF_HZ = chain.IF_HZ
PIN_OHM = power.SOURCE_OHM / 2          # per RF pin
IF_LOAD_FARAD = chain.LOAD_FARAD
LO_CHAIN_MA = 1.5                       # divider, 25% gates and drivers
SUM_MIN_DB = -3.0                       # gain plus IIP3, dB
SWITCH_VDS = 0.01                       # switch Vds for Ron
SWITCH_OFFSETS = (-0.2, -0.1, 0.0, 0.1, 0.2)    # around the RF bias, V
PINS = {"in0": "pin_p", "in1": "pin_p", "in2": "pin_n", "in3": "pin_n"}
NOMINAL_VDDBUF = 1.8
CURRENT_TOLERANCE = 0.02                # sized current against current_ma
PLAN_DB = (-6.3, 9.0, -0.5, -2.0, -4.5)  # printed for comparison only


class BudgetError(RuntimeError):
    pass


# LIMITS
def limits(path=buffer.LIMITS):
    """min or max of the gain, iip3 and idd rows of the short-form limits."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    found = {}
    for name, bound in (("gain", "min"), ("iip3", "min"), ("idd", "max")):
        value = rows.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"{path}: row {name} has no {bound}")
        found[name] = float(value)
    return found


# FRONT END
@dataclass(frozen=True)
class FrontEnd:
    gain: complex           # V(out0) - V(out2) over Voc
    base_peak: float        # largest base amplitude per Voc


@lru_cache(maxsize=None)
def _circuit(section):
    """The cell's network at its whole unit counts. An arm trim only undoes what the layout adds, which the
    extraction's table brings back, so the analysis leaves both out or takes the table alone."""
    return compiler.circuit(compiler.untrimmed(section))


def front_end_network(design, at, point=None, freq=RF_HZ, source=True, coupling=True, base_load=True,
                      parasitics=None):
    """The front end's nodal network, its two driven nodes and its thermal resistors (a, b, ohm).

    The buffer inputs load the qgen outputs as a conductance and a capacitance, which carry no
    thermal noise of their own."""
    coupling_section = design.chain()[2]
    qgen = _circuit(design.qgen)
    net = polyphase.network(qgen, at.passives, rename=PINS, parasitics=parasitics)

    if coupling:
        cin = buffer.mim(coupling_section.input_pf * 1e-12, at)
        for pin in ("p", "n"):
            net.capacitor(f"rf_{pin}", f"pin_{pin}", cin)
        driven = ("rf_p", "rf_n")
    else:
        driven = ("pin_p", "pin_n")
    for node in driven:
        net.sources[node] = series_rc(PIN_OHM if source else 0.0)

    if base_load:
        bias = buffer.resistor(coupling_section.input_bias, at)
        for pin in ("p", "n"):
            net.resistor(f"pin_{pin}", GROUND, bias)
    thermal = list(net.resistors)
    if base_load:
        if point is None:
            raise BudgetError("the buffer input load needs an operating point")
        admittance = buffer.input_admittance(point, freq, buffer.gain(point).gain)
        for node in polyphase.outputs():
            net.resistor(node, GROUND, 1 / admittance.real)
            net.capacitor(node, GROUND, admittance.imag / (2 * math.pi * freq))
    return net, driven, thermal


def front_end(design, at, point=None, freq=RF_HZ, source=True, coupling=True, base_load=True, parasitics=None):
    """Source, Cin, base bias resistors, qgen and the buffer inputs, real input on in0=in1=+ and in2=in3=-."""
    net, driven, _ = front_end_network(design, at, point, freq, source, coupling, base_load, parasitics)
    volts = net.solve(freq, {driven[0]: 0.5, driven[1]: -0.5})
    outputs = [volts[node] for node in polyphase.outputs()]
    passed = polyphase.components(outputs)[polyphase.passed(_circuit(design.qgen))]
    return FrontEnd(2 * passed, largest_amplitude(outputs))


def largest_amplitude(phasors):
    return max(abs(value) for value in phasors)


# SWITCH
@dataclass(frozen=True)
class Switch:
    ohm: float              # at the RF bias
    slope: float            # relative slope, 1/V
    curve: float            # relative curvature, 1/V^2


def switch(at, mixer):
    """Resistance of one lv nMOS switch with its gate at vdd, fitted over its channel potential."""
    lines = buffer.mos_header("one mixer switch", at, "lv") + [
        f"Vg g 0 {at.vdd:.6g}",
        f"Vs s 0 {mixer.rf_bias_v:.6g}",
        f"Vds d s {SWITCH_VDS:g}",
        f"Xsw d g s 0 sg13_lv_nmos w={mixer.switch_w_um:g}u l={mixer.switch_l_um:g}u ng={mixer.fingers}",
    ]
    start = mixer.rf_bias_v + SWITCH_OFFSETS[0] - 0.05
    stop = mixer.rf_bias_v + SWITCH_OFFSETS[-1] + 0.05
    names = [f"i{index}" for index in range(len(SWITCH_OFFSETS))]
    control = [f"dc Vs {start:.4g} {stop:.4g} 0.01"] + [
        line for name, offset in zip(names, SWITCH_OFFSETS)
        for line in (f"meas dc found_{name} find i(Vds) at={mixer.rf_bias_v + offset:.4g}",
                     f"let {name} = found_{name}")]
    figures = buffer.run_deck(lines, control, names)
    ohms = [SWITCH_VDS / abs(figures[name]) for name in names]
    curve, slope, ohm = np.polyfit(SWITCH_OFFSETS, ohms, 2)
    return Switch(float(ohm), float(slope / ohm), float(curve / ohm))


def switch_intercept(fitted, loop_ohm):
    """Intercept amplitude of the channel potential of one switch in a loop of loop_ohm.

    The switch resistance R0 (1 + a1 v + a2 v^2) of channel potential v sits in a loop of
    impedance Z (collector via Cac, Ron, irpf input). The current then goes as
    v / (Z + R0 (a1 v + a2 v^2)), whose cubic term is ((R0 a1 / Z)^2 - R0 a2 / Z) v^3, and the
    intercept amplitude is sqrt(4/3 / |that|). The channel potential is taken as the RF node
    voltage, which ignores the half of the switch drop between them."""
    first = fitted.ohm * fitted.slope / loop_ohm
    second = fitted.ohm * fitted.curve / loop_ohm
    return math.sqrt(4 / 3 / abs(first ** 2 - second))


# BACK END
@dataclass(frozen=True)
class BackEnd:
    collector: complex      # one collector, at RF
    buffer: float           # loaded differential gain
    coupling: float         # Cac divider
    switch: float           # Ron against the irpf input
    mixer: float            # commutator times the switch loss
    irpf: float             # passed sequence, node to node
    irpf_input: complex     # passed sequence, at IF
    irpf_source: complex    # seen by each irpf input
    rf_right: complex       # into switch and bias resistor


def irpf_network(cell, at, source, parasitics=None):
    """The irpf's nodal network fed through source on every input into the IF load on every output."""
    net = polyphase.network(cell, at.passives, parasitics=parasitics)
    for node in polyphase.inputs():
        net.sources[node] = lambda freq, z=source: z
    for node in polyphase.outputs():
        net.capacitor(node, GROUND, IF_LOAD_FARAD)
    return net


def irpf_solve(design, at, source, parasitics=None):
    """Passed-sequence input impedance and node-to-node gain of irpf fed through source into the IF load."""
    cell = _circuit(design.irpf)
    net = irpf_network(cell, at, source, parasitics)
    sense = polyphase.passed(cell)
    volts = net.solve(IF_HZ, dict(zip(polyphase.inputs(), polyphase.sequence(sense))))
    into = polyphase.components([volts[node] for node in polyphase.inputs()])[sense]
    out = polyphase.components([volts[node] for node in polyphase.outputs()])[sense]
    return source * into / (1 - into), out / into


def back_end(design, at, point, ron, parasitics=None):
    """Loaded buffer, Cac, switches and irpf, with the commutator taken as a linear link.

    Each RF node meets one irpf input through Ron, and each side sees the other's impedance at
    its own frequency: the RF node sees the irpf input at 44 MHz, and irpf sees the collector
    through Cac at 200 MHz."""
    coupling_section = design.chain()[2]
    omega = 2 * math.pi * RF_HZ
    cac = 1 / (1j * omega * buffer.mim(coupling_section.buffer_pf * 1e-12, at))
    collector = 1 / (1 / point.load_ohm + 1j * omega * buffer.collector_capacitance(point))
    bias = buffer.resistor(coupling_section.mixer_bias, at)

    def parallel(a, b):
        return a * b / (a + b)

    source = ron + parallel(cac + collector, bias)
    irpf_input, irpf_gain = irpf_solve(design, at, source, parasitics)
    right = parallel(bias, ron + irpf_input)
    load = parallel(collector, cac + right)
    stage = buffer.gain(point)
    switch_loss = abs(irpf_input / (irpf_input + ron))
    return BackEnd(
        collector=load,
        buffer=stage.transconductance * abs(load),
        coupling=abs(right / (cac + right)),
        switch=switch_loss,
        mixer=commutator.fundamental_gain() * switch_loss,
        irpf=abs(irpf_gain),
        irpf_input=irpf_input,
        irpf_source=source,
        rf_right=right,
    )


# CORNER BUDGET
@dataclass(frozen=True)
class Budget:
    corner: buffer.Corner
    point: buffer.Point
    stage: buffer.Gain
    front: FrontEnd
    back: BackEnd
    switch: Switch
    windows: tuple
    swing: buffer.Swing

    def rows(self):
        """(stage, gain in dB) from the source's open-circuit voltage to V(if_ip) - V(if_in)."""
        return [
            ("source, Cin, qgen, buffer input", db(self.front.gain)),
            ("rfbuf, loaded", db(self.back.buffer)),
            ("Cac", db(self.back.coupling)),
            ("dqmix, 0.90 times switch loss", db(self.back.mixer)),
            ("irpf into 0.25 pF", db(self.back.irpf)),
        ]

    @property
    def gain_db(self):
        return sum(value for _, value in self.rows())

    @property
    def rf_gain(self):
        """Open-circuit volt to the differential RF node volt."""
        return abs(self.front.gain) * self.back.buffer * self.back.coupling

    @property
    def buffer_iip3_v(self):
        """Source open-circuit amplitude at the buffer's intercept."""
        return self.stage.iip3_v / abs(self.front.gain)

    @property
    def mixer_iip3_v(self):
        """Source open-circuit amplitude at the switches' intercept."""
        loop = abs(self.back.irpf_source + self.back.irpf_input)
        return 2 * switch_intercept(self.switch, loop) / self.rf_gain

    @property
    def iip3_v(self):
        return 1 / math.sqrt(self.buffer_iip3_v ** -2 + self.mixer_iip3_v ** -2)

    @property
    def iip3_dbm(self):
        return power.voc_to_dbm(self.iip3_v)

    def currents(self):
        """(consumer, mA) of both rails."""
        point = self.point
        return [
            ("two buffer pairs", buffer.PAIRS * point.tail_a * 1e3),
            ("reference, replica feed and replica", (2 * point.reference_a + point.replica_a) * 1e3),
            ("LO chain (the plan's estimate)", LO_CHAIN_MA),
        ]

    @property
    def current_ma(self):
        return sum(value for _, value in self.currents())


def nominal_budget(found):
    """The budget of the typical corner at the nominal vddbuf, where current_ma is given."""
    for b in found:
        at = b.corner
        if (at.process, at.res, at.cap, at.hbt, at.vddbuf) == ("tt", "typ", "typ", "typ", NOMINAL_VDDBUF):
            return b
    raise BudgetError(f"no typical corner at {NOMINAL_VDDBUF:g} V among {', '.join(b.corner.name for b in found)}")


def worst_current(found):
    return max(found, key=lambda b: b.current_ma)


def tightest(found):
    """(corner name, window) of the least margin among the windows the plan binds."""
    return min(((b.corner.name, w) for b in found for w in b.windows if w.binding), key=lambda pair: pair[1].margin)


def db(value):
    return 20 * math.log10(abs(value))


def corner_budget(design, at, parasitics=None):
    """The budget at one corner; parasitics maps a polyphase cell's name to its wiring capacitance."""
    parasitics = parasitics or {}
    mixer_section = design.chain()[0]
    point = buffer.operating_point(at, design)
    stage = buffer.gain(point)
    ron = switch(at, mixer_section)
    back = back_end(design, at, point, ron.ohm, parasitics.get("irpf"))
    front = front_end(design, at, point, parasitics=parasitics.get("qgen"))
    base_peak = front.base_peak * power.dbm_to_voc(buffer.DRIVE_DBM)
    peak = buffer.swing(point, base_peak, abs(stage.transconductance * back.collector))
    return Budget(at, point, stage, front, back, ron, buffer.windows(point, peak), peak)


def budgets(design, corner_list=None, parasitics=None):
    return [corner_budget(design, at, parasitics) for at in (corner_list or buffer.corners())]


# PRINTOUT
def table(headings, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    lines = ["  ".join(str(cell).ljust(width) if index == 0 else str(cell).rjust(width)
                       for index, (cell, width) in enumerate(zip(line, widths)))
             for line in [headings, *rows]]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def verdict(met):
    return "closes" if met else "DOES NOT CLOSE"


def view_line(used):
    """How the polyphase cells' wiring capacitance entered the budget, from {cell: scale or None}."""
    parts = [f"{name} drawn values only" if scale is None
             else f"{name} with the extracted per-node capacitance times {scale:.3f}"
             for name, scale in used.items()]
    return "Polyphase wiring: " + ", ".join(parts) + "."


def report(design, found, bounds, used=None):
    names = [b.corner.name for b in found]
    out = [
        f"Hand analysis of {design.path}. npn13G2 figures come from the kit's VBIC card, the hv and lv",
        "MOS figures (reference, tails, header, switches) from one-device ngspice operating points.",
    ]
    if used:
        out.append(view_line(used))
    out.append("")

    out.append("Corners")
    out.append(table(["corner", "MOS", "res", "cap", "HBT", "temp C", "vdd V", "vddbuf V"],
                     [[b.corner.name, b.corner.process, b.corner.res, b.corner.cap, b.corner.hbt,
                       f"{b.corner.temp:g}", f"{b.corner.vdd:g}", f"{b.corner.vddbuf:g}"] for b in found]))

    out.append("")
    out.append(f"Gain at {RF_HZ / 1e6:g} MHz in, {IF_HZ / 1e6:g} MHz out, dB")
    rows = []
    for index, (stage, _) in enumerate(found[0].rows()):
        rows.append([stage] + [f"{b.rows()[index][1]:+.2f}" for b in found] + [f"{PLAN_DB[index]:+.1f}"])
    rows.append(["total"] + [f"{b.gain_db:+.2f}" for b in found] + [f"{sum(PLAN_DB):+.1f}"])
    out.append(table(["stage"] + names + ["plan"], rows))
    out.append("The plan counts its irpf row from a 550 ohm source; here that divider sits in the loaded buffer,")
    out.append("Cac and switch rows, and the irpf row runs from its input nodes to its outputs.")

    out.append("")
    out.append("Buffer")
    out.append(table(["figure"] + names, [
        ["current per transistor, mA"] + [f"{b.point.transistor_a * 1e3:.3f}" for b in found],
        ["I*RL, V"] + [f"{b.point.load_drop_v:.3f}" for b in found],
        ["emitter resistance of one transistor, ohm"] + [f"{b.point.device.re / buffer.DEVICES:.1f}" for b in found],
        ["gm*RE (RE with the transistor's own)"] + [f"{b.stage.gm * b.stage.re_ohm:.2f}" for b in found],
        ["gain into RL, I*RL/(VT(1+gm*RE)), dB"] + [f"{db(b.stage.gain):+.2f}" for b in found],
        ["loaded collector, ohm"] + [f"{abs(b.back.collector):.0f}" for b in found],
        ["IIP3 at the bases, V diff peak"] + [f"{b.stage.iip3_v:.3f}" for b in found],
        ["switch resistance at the RF bias, ohm"] + [f"{b.switch.ohm:.1f}" for b in found],
        ["irpf input, passed sequence, ohm"] + [f"{b.back.irpf_input.real:.0f}{b.back.irpf_input.imag:+.0f}j" for b in found],
        ["irpf source (Ron + collector via Cac), ohm"] + [f"{b.back.irpf_source.real:.0f}{b.back.irpf_source.imag:+.0f}j" for b in found],
    ]))

    design_ma = design.buffer.current_ma
    nominal = nominal_budget(found)
    sized = nominal.point.transistor_a * 1e3
    met = abs(sized - design_ma) <= CURRENT_TOLERANCE * design_ma
    out.append(f"Bias sizing: {sized:.3f} mA per transistor at {nominal.corner.name} ({nominal.corner.vddbuf:g} V) "
               f"against current_ma {design_ma:g} mA, within {CURRENT_TOLERANCE:.0%}: {verdict(met)}.")
    summary = [("bias sizing", met)]

    out.append("")
    out.append("Gain plus IIP3")
    rows = [
        ["buffer IIP3 at the source, dBm"] + [f"{power.voc_to_dbm(b.buffer_iip3_v):+.2f}" for b in found],
        ["switch IIP3 at the source, dBm"] + [f"{power.voc_to_dbm(b.mixer_iip3_v):+.2f}" for b in found],
        ["cascade IIP3, dBm"] + [f"{b.iip3_dbm:+.2f}" for b in found],
        ["gain, dB"] + [f"{b.gain_db:+.2f}" for b in found],
        ["gain plus IIP3, dB"] + [f"{b.gain_db + b.iip3_dbm:+.2f}" for b in found],
    ]
    out.append(table(["figure"] + names, rows))
    met = True
    for b in found:
        checks = [("gain", b.gain_db - bounds["gain"], "dB"), ("iip3", b.iip3_dbm - bounds["iip3"], "dB"),
                  ("sum", b.gain_db + b.iip3_dbm - SUM_MIN_DB, "dB")]
        words = ", ".join(f"{name} {'met' if margin >= 0 else 'missed'} by {abs(margin):.2f} {unit}"
                          for name, margin, unit in checks)
        met &= all(margin >= 0 for _, margin, _ in checks)
        if b.iip3_dbm < bounds["iip3"]:
            term = "buffer" if b.buffer_iip3_v < b.mixer_iip3_v else "switch"
            words += f" (the {term} term sets it)"
        out.append(f"{b.corner.name}: {words}")
    out.append(f"Gain row at least {bounds['gain']:g} dB, IIP3 row at least {bounds['iip3']:+g} dBm, "
               f"sum at least {SUM_MIN_DB:g} dB with both met: {verdict(met)}.")
    summary.append(("gain and IIP3 rows", met))

    out.append("")
    out.append("Current, mA")
    rows = []
    for index, (consumer, _) in enumerate(found[0].currents()):
        rows.append([consumer] + [f"{b.currents()[index][1]:.2f}" for b in found])
    rows.append(["total"] + [f"{b.current_ma:.2f}" for b in found])
    out.append(table(["consumer"] + names, rows))
    worst = worst_current(found)
    met = all(b.current_ma <= bounds["idd"] for b in found)
    out.append(f"Row at most {bounds['idd']:g} mA: {verdict(met)}, worst {worst.current_ma:.2f} mA at "
               f"{worst.corner.name} ({bounds['idd'] - worst.current_ma:.2f} mA to spare).")
    summary.append(("current row", met))

    out.append("")
    out.append("Operating point, V")
    out.append(table(["node"] + names, [
        ["reference current, uA"] + [f"{b.point.reference_a * 1e6:.1f}" for b in found],
        ["hv nMOS diode Vgs"] + [f"{b.point.gate_v:.3f}" for b in found],
        ["header drop, mV"] + [f"{b.point.header_v * 1e3:.1f}" for b in found],
        ["collector"] + [f"{b.point.collector_v:.3f}" for b in found],
        ["replica node"] + [f"{b.point.replica_v:.3f}" for b in found],
        ["base"] + [f"{b.point.base_v:.3f}" for b in found],
        ["Vbe (terminal, one device)"] + [f"{b.point.device.vbe:.3f}" for b in found],
        ["device temperature, C"] + [f"{b.point.device.temp:.1f}" for b in found],
        ["emitter"] + [f"{b.point.emitter_v:.3f}" for b in found],
        ["tail node (tail Vds)"] + [f"{b.point.tail_v:.3f}" for b in found],
        ["Vbc at DC"] + [f"{b.point.vbc:+.3f}" for b in found],
        ["Vce at DC"] + [f"{b.point.vce:.3f}" for b in found],
        ["-10 dBm peak at a base"] + [f"{b.swing.base_v:.3f}" for b in found],
        ["-10 dBm peak at a collector"] + [f"{b.swing.collector_v:.3f}" for b in found],
    ]))

    out.append("")
    out.append("Headroom and Vce windows (value, margin)")
    rows = []
    for index, window in enumerate(found[0].windows):
        bound = f"{'at most' if window.upper else 'at least'} {window.limit:g} V"
        cells = []
        for b in found:
            each = b.windows[index]
            word = ("ok" if each.met else "FAIL") if each.binding else ("ok*" if each.met else "past*")
            cells.append(f"{each.value:+.3f} {word} {each.margin:+.3f}")
        rows.append([f"{window.name}, {bound}"] + cells)
    out.append(table(["window"] + names, rows))
    out.append("* the plan names another corner for this window; shown, not binding")
    out.append(f"Peaks add the -10 dBm swings in the worst phase. With no collector current the emitters sit "
               f"one Vbe at {buffer.OFF_AMPERE * 1e6:g} uA per device below the bias node.")
    met = all(w.met for b in found for w in b.windows if w.binding)
    name, window = tightest(found)
    out.append(f"Every window where the plan binds it: {verdict(met)}, tightest {window.name} at "
               f"{name} ({window.margin:+.3f} V).")
    for b in found:
        for w in b.windows:
            if not w.binding and not w.met:
                out.append(f"Outside the plan's corner: {w.name} at {b.corner.name} is {w.value:+.3f} V, "
                           f"{-w.margin:.3f} V past {w.limit:g} V.")
    summary.append(("headroom and Vce windows", met))

    out.append("")
    closes = [name for name, met in summary if met]
    misses = [name for name, met in summary if not met]
    if misses:
        out.append(f"Does not close with the plan's margins: {', '.join(misses)}. "
                   f"Closes: {', '.join(closes) or 'nothing'}.")
    else:
        out.append("Every budget closes with the plan's margins.")
    closed = not misses
    return "\n".join(out), closed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sonnet_quad.analysis.budget")
    parser.add_argument("description", nargs="?", default=str(DESIGN))
    args = parser.parse_args(argv)
    from .level import wiring

    try:
        design = description.load(args.description)
        extracted, used = wiring(design)
        text, closed = report(design, budgets(design, parasitics=extracted), limits(), used)
    except (description.DescriptionError, buffer.AnalysisError, BudgetError, kit.KitError,
            parasitics.ParasiticsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if closed else 1


if __name__ == "__main__":
    sys.exit(main())
