from dataclasses import dataclass

from sonnet_quad import layout as lay
from sonnet_quad.circuit import Circuit, Device
from sonnet_quad.schema import DescriptionError, Field

SECTIONS = ("stub",)
OPTIONAL = True
FIELDS = {"length_um": Field("number")}
DEVICES = {"rsil": {"w": "u", "l": "u", "m": ""}}
ARRAYS = {}
WIDTH_UM = 0.5


@dataclass(frozen=True)
class Stub:
    name: str
    length_um: float


def section(name, values, path):
    if values["length_um"] < 0.5:
        raise DescriptionError(f"{path}: {name}.length_um: shorter than 0.5 um")
    return Stub(name, values["length_um"])


def check_drawable(stub, path):
    """A single resistor always fits its cell."""


def circuit(stub):
    cell = Circuit(stub.name, ["a", "b"])
    cell.add(Device("R1", "rsil", ("a", "b", "vss"), {"w": WIDTH_UM, "l": stub.length_um}))
    return cell


def draw(cell_circuit, layout):
    (device,) = cell_circuit.devices
    top = layout.create_cell(cell_circuit.name)
    unit = lay.pcell(layout, "rsil", w=f"{device.params['w']}u", l=f"{device.params['l']}u")
    canvas = lay.Canvas(layout, top)
    canvas.place(unit)
    heads = sorted((p.bbox() for p in lay.shape_boxes(layout, unit, "Metal1")), key=lambda b: b.bottom)
    ports = [canvas.pin("Metal1", name, (b.left, b.bottom, b.right, b.top)) for name, b in zip("ab", heads)]
    return lay.Drawn(top, ports, {})


def record(stub, cell_circuit, drawn):
    return {"cell": stub.name, "length_um": stub.length_um}
