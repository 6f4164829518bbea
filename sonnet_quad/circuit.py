from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    model: str                 # kit subcircuit, such as rppd
    nets: tuple                # in the kit's pin order
    params: dict               # w and l in um
    dummy: bool = False
    tags: dict = field(default_factory=dict)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self._names = {device.name for device in self.devices}

    def add(self, device):
        if device.name in self._names:
            raise ValueError(f"{self.name}: device {device.name} twice")
        self._names.add(device.name)
        self.devices.append(device)
        return device
