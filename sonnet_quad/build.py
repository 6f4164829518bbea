import argparse
import json
import sys
from pathlib import Path

from . import description as desc
from . import kit
from . import layout as lay
from . import netlist


def compile_all(design):
    """Circuit, layout and record of every cell. A ValueError says which cell cannot be drawn."""
    made = {}
    for kind, section in design.cells():
        cell_circuit = kind.circuit(section)
        layout = lay.new_layout()
        try:
            drawn = kind.draw(cell_circuit, layout)
        except ValueError as error:
            raise ValueError(f"{cell_circuit.name}: cannot be drawn: {error}") from None
        record = {**kind.record(section, cell_circuit, drawn), "ports": [port.record() for port in drawn.ports]}
        made[cell_circuit.name] = (cell_circuit, layout, record)
    return made


def build_all(description_path, out_dir):
    """Netlists, GDS and records of every cell. Nothing is written unless every cell compiles."""
    made = compile_all(desc.load(description_path))
    out_dir = Path(out_dir)
    for folder in ("gds", "spice", "cells"):
        (out_dir / folder).mkdir(parents=True, exist_ok=True)

    gds_paths = {}
    for name, (cell_circuit, layout, record) in made.items():
        netlist.write(cell_circuit, out_dir / "spice" / f"{name}.spice", source=Path(description_path).name)
        gds_paths[name] = out_dir / "gds" / f"{name}.gds"
        layout.write(str(gds_paths[name]))
        (out_dir / "cells" / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return gds_paths


def _where(error, args):
    """What a one-line failure names ahead of its message."""
    if isinstance(error, desc.DescriptionError):
        return ""                               # the loader names the file and the key itself
    if isinstance(error, ValueError):
        return f"{args.description}: "          # a description that loads can still not fit the drawing
    if isinstance(error, kit.KitError):
        return "kit: "
    return f"{args.out_dir}: cannot write: "


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sonnet_quad.build")
    parser.add_argument("description")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    try:
        paths = build_all(args.description, args.out_dir)
    except (ValueError, kit.KitError, OSError) as error:
        print(f"error: {_where(error, args)}{error}", file=sys.stderr)
        return 1
    for name, path in paths.items():
        print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
