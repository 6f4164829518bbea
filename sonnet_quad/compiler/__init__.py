from . import polyphase

# CELL KINDS
KINDS = (polyphase,)

# what every kind module defines
NAMES = ("SECTIONS", "OPTIONAL", "FIELDS", "DEVICES", "ARRAYS", "section", "check_drawable", "circuit", "draw", "record")


def cell_sections(kinds=None):
    """(kind, section name) of every cell, in the registry's order. Each section gives one cell."""
    found = []
    for kind in kinds or KINDS:
        missing = [name for name in NAMES if not hasattr(kind, name)]
        if missing:
            raise ValueError(f"{kind.__name__}: a cell kind needs {', '.join(missing)}")
        for name in kind.SECTIONS:
            if any(name == other for _, other in found):
                raise ValueError(f"{kind.__name__}: section {name} is given by another kind")
            found.append((kind, name))
    return found


def device_parameters(kinds=None):
    """Netlist parameters of every kit device that some kind places, in order, each with its unit suffix."""
    forms = {}
    for kind in kinds or KINDS:
        for model, form in kind.DEVICES.items():
            if forms.setdefault(model, dict(form)) != dict(form) or list(forms[model]) != list(form):
                raise ValueError(f"{kind.__name__}: {model} parameters differ from another kind's")
    return forms


def arrays(kinds=None):
    """Array cell name prefix to the kit device it holds, for the edge-dummy check."""
    found = {}
    for kind in kinds or KINDS:
        for prefix, device in kind.ARRAYS.items():
            if found.setdefault(prefix, device) != device:
                raise ValueError(f"{kind.__name__}: array prefix {prefix} holds another device elsewhere")
    return found
