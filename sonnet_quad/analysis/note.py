import argparse
import dataclasses
import math
import sys
from pathlib import Path

from .. import description
from ..compiler import polyphase as compiler
from . import bias, budget, buffer, chain, commutator, imagerej, level, mismatch, noise, polyphase

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make note"
BAND_HZ = [150e6 + step * 4e6 for step in range(85)]


def _table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def _literal(text):
    return ["::", ""] + ["   " + line if line else "" for line in text.splitlines()] + [""]


def _worst_quadrature(qgen, corner):
    worst = 0.0
    for hz in BAND_HZ:
        out = polyphase.solve(qgen, hz, [0.5, 0.5, -0.5, -0.5], polyphase.Drive(0, chain.LOAD_FARAD), corner)
        ratio = (out[1] - out[3]) / (out[0] - out[2])
        worst = max(worst, abs(abs(math.degrees(math.atan2(ratio.imag, ratio.real))) - 90))
    return worst


def polyphase_section(qgen, irpf, corners):
    drive = polyphase.Drive(0, chain.LOAD_FARAD)
    rows = []
    for named in corners:
        corner = named.corner
        irpf_gains = polyphase.sequence_gains(irpf, chain.IF_HZ, drive, corner)
        qgen_gains = polyphase.sequence_gains(qgen, chain.WANTED_HZ, drive, corner)
        rows.append([
            named.name,
            f"{polyphase.db(irpf_gains['lag']):.2f}",
            f"{polyphase.rejection(irpf, chain.IF_HZ, drive, corner):.1f}",
            f"{polyphase.irr_db(irpf, chain.IF_HZ, mismatch.DRIVE, corner):.1f}",
            f"{polyphase.db(qgen_gains['lead']):.2f}",
            f"{polyphase.rejection(qgen, chain.WANTED_HZ, drive, corner):.1f}",
            f"{_worst_quadrature(qgen, corner):.2f}",
        ])
    poles = ", ".join(f"{p:.1f}" for p in compiler.realized_poles(irpf))
    qpoles = ", ".join(f"{p:.1f}" for p in compiler.realized_poles(qgen))
    lines = [
        "Polyphase cells",
        "---------------",
        "",
        f"The realized poles at the typical corner are {qpoles} MHz in ``qgen`` and {poles} MHz in ``irpf``. "
        "The table gives each cell's sequence gains from ideal four-phase sources into 0.25 pF loads, "
        "at 44 MHz for ``irpf`` and 200 MHz for ``qgen``, with the drawn devices only. The image rejection "
        "of ``irpf`` is read at the I output, V(out0) − V(out2), fed from 550 Ω. The quadrature error of "
        "``qgen`` is the worst from 150 to 488 MHz with a real differential input.",
        "",
    ]
    lines += _table(["corner", "irpf passed (dB)", "irpf rejected over passed (dB)", "irpf IRR from 550 Ω (dB)",
                     "qgen passed (dB)", "qgen rejected over passed (dB)", "qgen quadrature error (°)"], rows)
    return lines + [""]


def chain_section(qgen, irpf, design):
    ideal = chain.Chain(qgen, irpf)
    half = dataclasses.replace(ideal, switching=commutator.Switching(duty=0.5))
    wrong_irpf = dataclasses.replace(ideal, irpf=budget._circuit(dataclasses.replace(design.irpf, sense="lead")))
    wrong_qgen = dataclasses.replace(ideal, qgen=budget._circuit(dataclasses.replace(design.qgen, sense="lag")))
    rows = [
        ["25% LO, as drawn", f"{chain.gain_db(ideal):.2f}", f"{chain.irr_db(ideal):.1f}"],
        ["50% LO, outputs tied", f"{chain.gain_db(half):.2f}", "not computed"],
        ["irpf passing the lead sequence", f"{chain.gain_db(wrong_irpf):.2f}", f"{chain.irr_db(wrong_irpf):.1f}"],
        ["qgen passing the lag sequence", f"{chain.gain_db(wrong_qgen):.2f}", f"{chain.irr_db(wrong_qgen):.1f}"],
    ]
    lines = [
        "Ideal chain",
        "-----------",
        "",
        "The chain model drives ``qgen`` from an ideal differential source, amplifies each phase pair "
        f"by {ideal.buffer_gain:g} behind {ideal.buffer_ohm:g} Ω, couples it through "
        f"{ideal.coupling_farad * 1e12:g} pF to four RF nodes and runs a time-domain commutator of "
        f"{ideal.switching.ron_ohm:g} Ω switches into ``irpf`` and 0.25 pF loads. The LO is 244 MHz, "
        "the window 250 ns after 100 ns of settling, and the tones are read by a rectangular-window DFT. "
        "Gain is the 44 MHz amplitude of V(out0) − V(out2) over the source's open-circuit amplitude at "
        f"200 MHz. An ideal 25% commutator converts with {commutator.fundamental_gain():.4f}, "
        "which a stiff time-domain run reproduces within 0.5%.",
        "",
    ]
    lines += _table(["case", "gain (dB)", "IRR (dB)"], rows)
    lines += [
        "",
        "The wanted tone passes and the image is rejected only with ``qgen`` leading and ``irpf`` lagging, "
        "and tied outputs under a 50% LO lose more than 15 dB.",
        "",
    ]
    return lines


def equation_section(qgen, irpf):
    radians = math.radians
    single = imagerej.irr_db(*imagerej.single_quadrature(0.0, radians(0.1), 0.001))
    one_degree = imagerej.irr_db(*imagerej.single_quadrature(0.0, radians(1.0), 0.0))
    double = imagerej.irr_db(*imagerej.double_quadrature(0.03, radians(2.4), 0.03, radians(2.4), 0.001))
    single_wide = imagerej.irr_db(*imagerej.single_quadrature(0.03, radians(2.4), 0.001))

    # chain errors against equation 6
    ideal = chain.Chain(qgen, irpf, q_phase_rad=radians(10),
                        switching=commutator.Switching(delay_steps=(0, 10, 0, 10)))
    rf_gain, rf_phase = chain.quadrature_error(chain.rf_phasors(ideal, chain.IMAGE_HZ))
    lo_phase = radians(360 * 10 / ideal.switching.steps_per_period)
    predicted = imagerej.irr_db(*imagerej.double_quadrature(rf_gain, rf_phase, 0.0, lo_phase, 0.0))
    simulated = chain.irr_db(ideal)

    rows = [
        ["single quadrature, LO 0.1°, mixer 0.1%", "3 and 4", f"{single:.1f}", "60"],
        ["single quadrature, LO 1°", "3 and 4", f"{one_degree:.1f}", "no more than 40"],
        ["double quadrature, RF and LO 2.4° and 3%, mixer 0.1%", "3 and 6", f"{double:.1f}", "60"],
        ["single quadrature at the same errors", "3 and 4", f"{single_wide:.1f}", ""],
        [f"chain, RF {math.degrees(rf_phase):.1f}°, Q LO phases {math.degrees(lo_phase):.1f}° late",
         "3 and 6", f"{predicted:.1f}", f"time-domain chain {simulated:.1f}"],
    ]
    lines = [
        "Image-rejection equations",
        "-------------------------",
        "",
        "The equations of the dissertation (chapter II, section 2.2) are recomputed with IRR = 4/ε², where "
        "ε² = (ΔA/A)² + tan²Δφ.",
        "",
    ]
    lines += _table(["errors", "equations", "IRR (dB)", "stated or simulated"], rows)
    lines += [
        "",
        f"- The double-quadrature statement holds to within {60 - double:.1f} dB. At 2.4° and 3% in both RF "
        f"and LO, equation 6 gives {double:.1f} dB, not 60 dB, and the single-quadrature mixer at the same "
        f"errors gives {single_wide:.1f} dB.",
        "- At the one point simulated, the time-domain chain with a late Q LO rejects the image "
        f"{simulated - predicted:.0f} dB better than equation 6 predicts. A likely reason is that each IF node "
        "of the 25% mixer is loaded by ``irpf`` and holds its charge through a gap, so a late edge moves the "
        "boundary between two phases "
        "rather than adding a sequence error. We do not rely on this margin, and the LO skew tolerance will "
        "be set from the extracted ``lochain`` and ``dqmix``.",
        "",
    ]
    return lines


def wiring_section(irpf):
    drive = mismatch.DRIVE
    clean = polyphase.irr_db(irpf, chain.IF_HZ, drive)
    rows = []
    for ohm in (1.0, 3.0, 30.0):
        errors = polyphase.Errors(series_ohm={"in1": ohm, "in3": ohm})
        rows.append([f"{ohm:g} Ω more on in1 and in3", f"{polyphase.irr_db(irpf, chain.IF_HZ, drive, errors=errors):.1f}"])
    middle = polyphase.Errors(capacitance={(k, 2): 0.02 for k in range(4)})
    rows.append(["2% more capacitance in every middle-stage arm (ideal sources)",
                 f"{-polyphase.rejection(irpf, chain.IF_HZ, errors=middle):.1f}"])
    lines = [
        "Wiring into the irpf",
        "--------------------",
        "",
        f"``irpf`` fed from 550 Ω into 0.25 pF rejects the image by {clean:.1f} dB at 44 MHz. "
        "Unequal resistance on the four IF nets is a first-order I/Q error, and 2% of unequal or extra "
        "capacitance in the middle stage, whose pole sits on the IF, moves the rejection by about 10 dB.",
        "",
    ]
    lines += _table(["case", "IRR or rejection at 44 MHz (dB)"], rows)
    return lines + [""]


def level_section(design, found):
    chosen = level.choose(found)
    rows = []
    for figures in found:
        irpf = figures.design.irpf
        rows.append([
            f"{figures.level.k:g}",
            ", ".join(f"{ohm / 1000:g}" for ohm in irpf.impedance_ohm),
            f"{irpf.unit_r_ohm:g} Ω, {irpf.unit_c_ff:g} fF",
            f"{figures.design.coupling.buffer_pf:.3g}",
            f"{figures.gain_db:+.2f} ({figures.gain_margin_db:+.2f})",
            f"{figures.unscaled_db:+.2f}",
            f"{figures.irr_db:.1f} ({figures.irr_corner})",
            f"{figures.worst_db:.2f}",
            f"{figures.worst_corner_db:.2f}",
            f"{figures.wiring_ohm_db:.1f}",
            f"{figures.wiring_farad_db:.1f}",
            f"{figures.irpf_nv:.1f}",
            f"{figures.nf_dsb_db:.1f}",
            f"{figures.fault_minus:+.1%}, {figures.fault_plus:+.1%}",
            f"{figures.fault_irr_db:.1f}",
            f"{figures.array_um:.1f}, {figures.strip_um:.1f}",
            f"{figures.drawn_area_um2:,.0f}",
            f"{figures.budget_area_um2:,.0f}",
        ])
    if chosen is None:
        verdict = "No level meets all three conditions, so none is chosen."
    else:
        verdict = (f"Level k = {chosen.level.k:g} is the lowest that meets all three, and the description takes it "
                   f"with {chosen.design.coupling.buffer_pf:g} pF of Cac.")
    lines = [
        "Impedance level of the irpf",
        "---------------------------",
        "",
        "Each level k multiplies every arm of the first ``irpf`` (1, 1.5 and 2 kΩ) by k and divides every "
        "capacitor by k, so the poles stay. The arms keep the 3 µm rppd width and grow in length, and Cac "
        f"follows the mixer's RF-side impedance at {level.FIRST_CAC_PF:g} pF over k, with the mixer bias "
        "sized for it by the rule of the bias section below. The wiring capacitance is the first extraction's "
        "per-node table (``sonnet_quad/analysis/extracted/first``, summarised from ``signoff extract`` of both cells "
        "as drawn at ec27843), with every ``irpf`` node's capacitance to ``vss`` and to every other node "
        "multiplied by the ratio of the level's capacitor array width to the first one's, because the shielded "
        "tracks, the patches and the plate edges all run along the array. ``qgen`` keeps its table unscaled. "
        "With the whole table the solve reproduces the extracted cells' passed gains (−6.15 dB for ``qgen`` "
        "at 200 MHz, −2.10 dB for the first ``irpf`` at 44 MHz, against −6.15 and −2.13 dB from ngspice on "
        "the extracted netlists), so the capacitance between nodes counts as well as the capacitance to "
        "``vss``.",
        "",
        "The gain is the budget's at slow_hot, with its margin over the row in brackets, and beside it the same "
        "gain with the first ``irpf``'s table unscaled. The ``irpf`` at k = 2 as the compiler draws it today, in "
        "the strips of the first one, extracts to more capacitance than that (``tests/test_parasitics.py``), so "
        "the scaled figure holds only for a cell whose tracks shrink with its array. The image rejection "
        "is that of the clean cell at the I output, fed at each CI corner from the mixer's own source "
        "impedance (switch resistance and the collector through Cac), and the least corner is named. "
        f"The worst of {level.SAMPLES} is the nodal Monte Carlo at tt (seed {level.SEED}) from the tt source, and "
        "again at the CI corner where the clean cell rejects least, from that corner's source. "
        "The wiring columns are the image rejection with {level.WIRING_OHM:g} Ω or "
        f"{level.WIRING_FARAD * 1e15:g} fF more on both Q inputs. The noise is that of the ``irpf`` resistors "
        "at tt referred to the RF source's open-circuit voltage, and the noise figure the double-sideband "
        "estimate of the noise section. The fault columns give the smallest first-stage arm errors that "
        f"take the rejection under {mismatch.FAULT_LIMIT_DB:g} dB at every CI corner and arm, and the "
        f"rejection at the planted {level.FAULT_ERROR:+.0%}. The area is (a + 2d)², with a the capacitor "
        f"array's width and d the strip depth, as the compiler draws the cell today and with the {level.STRIP_BUDGET_UM:g} µm "
        "strip of the floorplan note.",
        "",
    ]
    lines += _table(["k", "arms (kΩ)", "units", "Cac (pF)", "gain at slow_hot (dB)", "gain, table unscaled (dB)",
                     "IRR, mixer source (dB)",
                     f"worst of {level.SAMPLES} at tt (dB)", "the same where IRR is least (dB)",
                     f"IRR, {level.WIRING_OHM:g} Ω on Q (dB)",
                     f"IRR, {level.WIRING_FARAD * 1e15:g} fF on Q (dB)", "irpf noise (nV/√Hz)",
                     "NF DSB (dB)", "fault boundary", f"IRR at {level.FAULT_ERROR:+.0%} (dB)", "a, d today (µm)",
                     "area today (µm²)", f"area at d = {level.STRIP_BUDGET_UM:g} µm (µm²)"], rows)
    lines += [
        "",
        f"A level is chosen where the area at the budget strip is at most {level.AREA_BUDGET_UM2:,.0f} µm², "
        f"the gain row keeps at least {level.GAIN_KEPT_DB:g} dB at slow_hot and the worst sample at tt stays "
        f"at {level.WORST_FLOOR_DB:g} dB or more. {verdict}",
        "",
        "- The area column takes one strip depth for every level, while the resistor band deepens with k. At "
        "k = 1.5 the budget would need d of at most "
        f"{(level.AREA_BUDGET_UM2 ** 0.5 - found[1].array_um) / 2:.1f} µm, so the choice between 1.5 and 2 "
        "rests on a strip that is not drawn yet.",
        "- Where the clean cell rejects least, the worst sample falls under the 55 dB of the stretch row at "
        "every level, because the passive corner moves all three poles alike. The level is not the lever "
        "there.",
        "",
    ]
    return lines


def full_set_section(design, wiring):
    found = budget.budgets(design, buffer.corners(bias.FULL_LIMITS), parasitics=wiring)
    bounds = budget.limits()
    rows = [[b.corner.name, f"{b.gain_db:+.2f}", f"{b.iip3_dbm:+.2f}", f"{b.gain_db + b.iip3_dbm:+.2f}",
             f"{b.current_ma:.2f}", f"{b.point.tail_v:.3f}"] for b in found]
    gain = min(found, key=lambda b: b.gain_db)
    iip3 = min(found, key=lambda b: b.iip3_dbm)
    total = min(found, key=lambda b: b.gain_db + b.iip3_dbm)
    lines = [
        "Full corner set",
        "---------------",
        "",
        "The same budget at every corner of the full set, with the wiring capacitance of the budget above. "
        "The CI corners do not hold the least of every figure.",
        "",
    ]
    lines += _table(["corner", "gain (dB)", "IIP3 (dBm)", "gain plus IIP3 (dB)", "current (mA)", "tail node (V)"],
                    rows)
    lines += [
        "",
        f"The gain row keeps {gain.gain_db - bounds['gain']:.2f} dB at {gain.corner.name}, the IIP3 row "
        f"{iip3.iip3_dbm - bounds['iip3']:.2f} dB at {iip3.corner.name}, and gain plus IIP3 is least at "
        f"{total.corner.name} ({total.gain_db + total.iip3_dbm:+.2f} dB against {budget.SUM_MIN_DB:g} dB).",
        "",
    ]
    return lines


def noise_section(design, found, wiring):
    typical = next(b for b in found if b.corner.name == "tt")
    estimate = noise.estimate(design, typical, wiring)
    rows = [[part.name, f"{part.nv:.2f}", f"{100 * part.density / estimate.added:.0f}"]
            for part in estimate.contributions]
    rows.append(["source, 100 Ω at 290 K", f"{noise.source_density() ** 0.5 * 1e9:.2f}", ""])
    lines = [
        "Noise",
        "-----",
        "",
        "The estimate refers every source at tt to the RF source's open-circuit voltage at 44 MHz out. The "
        "``qgen`` and input bias resistors and the base shot noise count at 200 MHz on the passed sequence and "
        "at 288 MHz on the other one, because both land on the wanted IF sequence. Each transistor adds its "
        "base resistance, emitter resistance and degeneration and its collector shot noise at the base. The "
        "mixer's source impedance is taken as thermal at its real part, and the ``irpf`` resistors are solved "
        "node by node into the I output. Noise folded from the LO harmonics is left out.",
        "",
    ]
    lines += _table(["source", "density (nV/√Hz)", "share of the added (%)"], rows)
    lines += [
        "",
        f"The single-sideband figure is {estimate.nf_ssb_db:.1f} dB. The double-sideband figure counts the "
        "source noise that both sidebands convert, and the block converts its image sideband "
        f"{-10 * math.log10(estimate.image_ratio):.0f} dB below the wanted one, so it is "
        f"{estimate.nf_dsb_db:.1f} dB, against the stretch row's 20 dB.",
        "",
    ]
    return lines


def bias_section(design, wiring, point):
    full = bias.full_corners()
    factors = {at.name: bias.resistor_factor("rhigh", at) for at in full}
    low = min(factors, key=factors.get)
    high = max(factors, key=factors.get)
    farads = bias.node_farads(design, wiring, point)
    rows = [[t.name, f"{t.device} {t.ohm:,.0f} Ω", f"{t.farad * 1e12:.2f} pF", f"{t.typical_s * 1e9:.1f}",
             f"{t.longest_s * 1e9:.1f} ({t.spread.corner})", "met" if t.met else "MISSED"]
            for t in bias.time_constants(design, full, farads)]
    feed = design.buffer.replica_feed
    drops = [bias.base_current_drop(design, at) for at in buffer.corners()]
    drop_rows = [[d.corner, f"{d.bias_ohm:,.0f}", f"{d.base_a * 1e6:.2f}", f"{d.drop_v * 1e3:.0f}",
                  f"{d.tail_bare_v:.3f} ({d.margin_bare:+.3f})", f"{d.tail_fed_v:.3f} ({d.margin_fed:+.3f})"]
                 for d in drops]
    lines = [
        "Bias resistors in rhigh",
        "-----------------------",
        "",
        "The input bias, the mixer bias and the replica feed are rhigh, whose value only sets a bias point or a "
        "settling time. Over the full corner set an rhigh ranges from "
        f"{factors[low]:.3f} ({low}) to {factors[high]:.3f} ({high}) times its tt value, and a MIM from "
        f"{min(bias.capacitor_factor(at) for at in full):.2f} to {max(bias.capacitor_factor(at) for at in full):.2f}. "
        "Sizing each time constant at 1.45 times its tt value covers the resistor alone, and the MIM's "
        "corner adds to it at slow_cold, so every value is sized for the longest RC over the full set to stay "
        f"within {bias.SETTLE_S * 1e9:g} ns, the settling a 1 µs supply ramp allows. The capacitance is the "
        "whole node's at tt. An RF pin carries Cin and half of the ``qgen`` cell's capacitance to ``vss`` with "
        "its wiring and the bases' collector junctions, because every ``qgen`` node reaches the pins through "
        "its arms. A mixer RF node carries Cac and a quarter of the IF side (the ``irpf`` cell's capacitance "
        "to ``vss`` and the four 0.25 pF loads), which it meets a quarter of the time. The switches are not "
        "drawn yet and are left out.",
        "",
    ]
    lines += _table(["time constant", "resistor", "node capacitance", "tt (ns)", "longest (ns)", "within 85 ns"],
                    rows)
    lines += [
        "",
        "Each input bias resistor carries the base current of two transistors, and each ``qgen`` path that of "
        f"one. The replica's base is fed through {feed.device} {feed.ohm:,.0f} Ω, which carries the base current "
        "of one device and copies that drop, against "
        f"{bias.replica_feed_ohm(design):,.0f} Ω from the input bias and the ``qgen`` path at tt. The table gives "
        "the tail node (the tail's Vds) with the replica base on the bias node and through the feed, against "
        f"the {bias.TAIL_WINDOW_V:g} V window that binds at slow_hot.",
        "",
    ]
    lines += _table(["corner", "input bias (Ω)", "base current (µA)", "drop at a base (mV)",
                     "tail node, no feed (V)", "tail node, with feed (V)"], drop_rows)
    return lines + [""]


def render(design_path):
    design = description.load(design_path)
    qgen = budget._circuit(design.qgen)
    irpf = budget._circuit(design.irpf)
    corners = mismatch.ci_corners()
    wiring, used = level.wiring(design)
    found = budget.budgets(design, parasitics=wiring)
    budget_text, closed = budget.report(design, found, budget.limits(), used)
    name = Path(design_path).name

    lines = [
        ".. Generated by sonnet_quad/analysis/note.py (make note); edit the generator, not this file.",
        "",
        "Down-converter hand analysis",
        "============================",
        "",
        "We size the block from the hand analysis in ``sonnet_quad/analysis`` before the mixer and buffer "
        "are drawn. The polyphase cells are solved node by node from the circuit that the netlister writes "
        "at its whole unit counts, with the kit's rppd, its substrate capacitance and the cmim units at each "
        "corner. The drawn arms carry trims that only the layout's own coupling undoes, so the rejection "
        "figures here are those of the untrimmed network and not of the drawn or the extracted cell, which "
        "*Polyphase cells after extraction* gives. The "
        f"buffer, mixer and current budgets read the kit's model cards and corner files. Every figure "
        f"below was printed by ``{COMMAND}`` from ``designs/{name}``, which runs "
        f"``python3 -m sonnet_quad.analysis.note designs/{name} doc/budget.rst``.",
        "",
    ]
    lines += polyphase_section(qgen, irpf, corners)
    lines += chain_section(qgen, irpf, design)
    lines += [
        "Budgets",
        "-------",
        "",
        "The budget tables are the output of ``python3 -m sonnet_quad.analysis.budget`` on the same description. "
        "The wiring capacitance of both polyphase cells, here and in the bias, full-set and noise sections, is the "
        "per-node table of the cells as drawn now (``sonnet_quad/analysis/extracted``, summarised from "
        "``signoff extract`` of the compact strips). "
        + ("Every budget closes." if closed else "At least one budget does not close, as the tables say."),
        "",
    ]
    lines += _literal(budget_text)
    typical = next(b for b in found if b.corner.name == "tt")
    lines += bias_section(design, wiring, typical.point)
    lines += full_set_section(design, wiring)
    lines += level_section(design, level.study(design))
    lines += noise_section(design, found, wiring)
    lines += [
        "Mismatch and the planted fault",
        "------------------------------",
        "",
        "The output of ``python3 -m sonnet_quad.analysis.mismatch``: the kit's mismatch terms, the sigma of "
        "each ``irpf`` arm, the Rayleigh odds, a seeded nodal Monte Carlo of ``irpf`` at the typical corner, "
        "and the image rejection with one first-stage arm mis-sized, at each CI corner for an I arm (0) and "
        f"a Q arm (1). The planted fault uses {mismatch.fault_error():+.0%} on one first-stage arm.",
        "",
    ]
    lines += _literal(mismatch.report(irpf))
    lines += equation_section(qgen, irpf)
    lines += wiring_section(irpf)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sonnet_quad.analysis.note")
    parser.add_argument("description")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = render(args.description)
    except (description.DescriptionError, budget.BudgetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
