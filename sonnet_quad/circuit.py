from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    model: str                 # kit subcircuit: rppd, cap_cmim
    nets: tuple                # in the kit's pin order
    params: dict               # w and l in um, plus b for rppd
    dummy: bool = False
    tags: dict = field(default_factory=dict)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    def add(self, device):
        if any(existing.name == device.name for existing in self.devices):
            raise ValueError(f"{self.name}: device {device.name} twice")
        self.devices.append(device)
        return device

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update(device.nets)
        return names

    def select(self, **tags):
        return [d for d in self.devices if all(d.tags.get(k) == v for k, v in tags.items())]
