import argparse
import dataclasses
import math
import sys
from pathlib import Path

from .. import description
from ..compiler import polyphase as compiler
from . import budget, chain, commutator, imagerej, mismatch, polyphase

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
    wrong_irpf = dataclasses.replace(ideal, irpf=compiler.circuit(dataclasses.replace(design.irpf, sense="lead")))
    wrong_qgen = dataclasses.replace(ideal, qgen=compiler.circuit(dataclasses.replace(design.qgen, sense="lag")))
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
        "- The double-quadrature statement holds to within 2.2 dB. At 2.4° and 3% in both RF and LO, "
        "equation 6 gives 57.8 dB, not 60 dB, and the single-quadrature mixer at the same errors gives 31.7 dB.",
        "- At the one point simulated, the time-domain chain with a late Q LO rejects the image about 15 dB "
        "better than equation 6 predicts. A likely reason is that each IF node of the 25% mixer is loaded by "
        "``irpf`` and holds its charge through a gap, so a late edge moves the boundary between two phases "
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


def render(design_path):
    design = description.load(design_path)
    qgen = compiler.circuit(design.qgen)
    irpf = compiler.circuit(design.irpf)
    corners = mismatch.ci_corners()
    found = budget.budgets(design)
    budget_text, closed = budget.report(design, found, budget.limits())
    name = Path(design_path).name

    lines = [
        ".. Generated by sonnet_quad/analysis/note.py (make note); edit the generator, not this file.",
        "",
        "Down-converter hand analysis",
        "============================",
        "",
        "We size the block from the hand analysis in ``sonnet_quad/analysis`` before the mixer and buffer "
        "are drawn. The polyphase cells are solved node by node from the same circuit that the netlister "
        "writes, with the kit's rppd, its substrate capacitance and the cmim units at each corner. The "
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
        + ("Every budget closes." if closed else "At least one budget does not close, as the tables say."),
        "",
    ]
    lines += _literal(budget_text)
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
