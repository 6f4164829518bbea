from pathlib import Path

PARAMETER_ORDER = {
    "rppd": ("w", "l", "b", "m"),
    "cap_cmim": ("w", "l", "m"),
}


def _value(name, value):
    if name in ("w", "l"):
        return f"{value:g}u"
    return f"{value:g}"


def device_line(device):
    order = PARAMETER_ORDER.get(device.model)
    if order is None:
        raise ValueError(f"{device.name}: no netlist form for model {device.model}")
    params = dict(device.params)
    params.setdefault("m", 1)
    words = [f"X{device.name}", *device.nets, device.model]
    words += [f"{key}={_value(key, params[key])}" for key in order if key in params]
    return " ".join(words)


def subcircuit(circuit):
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += [device_line(device) for device in circuit.devices]
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def write(circuit, path, source=None):
    path = Path(path)
    header = f"* {circuit.name}, written by sonnet_quad.netlist"
    if source:
        header += f" from {source}"
    path.write_text(header + "\n" + subcircuit(circuit))
    return path
