import argparse
import json
import sys
from pathlib import Path

from . import description as desc
from . import layout as lay
from . import netlist
from .compiler import polyphase


def build_all(description_path, out_dir):
    """Netlists and GDS of every cell. Nothing is written unless the description loads."""
    design = desc.load(description_path)
    out_dir = Path(out_dir)
    made = {}
    for section in design.polyphase():
        cell_circuit = polyphase.circuit(section)
        layout = lay.new_layout()
        top, facts = polyphase.draw(section, cell_circuit, layout)
        made[section.name] = (cell_circuit, layout, top, facts)

    gds_paths = {}
    for folder in ("gds", "spice", "cells"):
        (out_dir / folder).mkdir(parents=True, exist_ok=True)
    for name, (cell_circuit, layout, top, facts) in made.items():
        netlist.write(cell_circuit, out_dir / "spice" / f"{name}.spice", source=Path(description_path).name)
        gds = out_dir / "gds" / f"{name}.gds"
        layout.write(str(gds))
        gds_paths[name] = gds
        section = getattr(design, name)
        unit = polyphase.units(section)
        record = {
            "cell": name,
            "sense": section.sense,
            "asked_poles_mhz": list(section.poles_mhz),
            "realized_poles_mhz": [round(p, 3) for p in cell_circuit.notes["realized_poles_mhz"]],
            "r_units": list(section.r_units),
            "c_units": list(section.c_units),
            "unit_r_ohm": round(unit.r_ohm, 3),
            "arm_ohm": [round(ohm, 3) for ohm in polyphase.arm_resistances(cell_circuit)],
            "half_length_um": polyphase.half_lengths(section),
            "unit_c_ff": round(unit.c_ff, 3),
            "layout": facts,
        }
        (out_dir / "cells" / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return gds_paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sonnet_quad.build")
    parser.add_argument("description")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    try:
        paths = build_all(args.description, args.out_dir)
    except desc.DescriptionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        # a description that loads can still ask for a floorplan the compiler cannot draw
        print(f"error: {args.description}: {error}", file=sys.stderr)
        return 1
    for name, path in paths.items():
        print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
