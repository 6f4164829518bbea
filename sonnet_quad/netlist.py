from pathlib import Path

from . import compiler
from .primitives import rhigh

# library devices that no cell kind places
PRIMITIVES = (rhigh,)


def device_forms():
    """Netlist parameters of every device a cell kind places and of the library's own primitives."""
    return compiler.device_parameters(compiler.KINDS + PRIMITIVES)


def device_line(device, forms=None):
    form = (forms or device_forms()).get(device.model)
    if form is None:
        raise ValueError(f"{device.name}: no netlist form for model {device.model}")
    unknown = set(device.params) - set(form)
    if unknown:
        raise ValueError(f"{device.name}: {device.model} takes no {', '.join(sorted(unknown))}")
    params = dict(device.params)
    params.setdefault("m", 1)
    words = [f"X{device.name}", *device.nets, device.model]
    words += [f"{key}={params[key]:g}{suffix}" for key, suffix in form.items() if key in params]
    return " ".join(words)


def subcircuit(circuit):
    forms = device_forms()
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += [device_line(device, forms) for device in circuit.devices]
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def write(circuit, path, source=None):
    path = Path(path)
    header = f"* {circuit.name}, written by sonnet_quad.netlist"
    if source:
        header += f" from {source}"
    path.write_text(header + "\n" + subcircuit(circuit))
    return path
