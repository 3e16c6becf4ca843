# ---------------------------------------------------------------------------
# circuit.py  devices, nets and ports of a cell
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from oriel.tech import sky130


@dataclass
class Device:
    name: str
    kind: str
    w: int          # nm per finger
    l: int          # nm
    drain: str
    gate: str
    source: str
    body: str
    fingers: int = 1

    def __post_init__(self):
        sky130.check_size(self.kind, self.w, self.l, self.name)
        if self.fingers < 1:
            raise ValueError(f"{self.name}: a device needs at least one finger")

    @property
    def model(self):
        return sky130.device(self.kind).model

    @property
    def polarity(self):
        return sky130.device(self.kind).polarity


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def add(self, device):
        if any(d.name == device.name for d in self.devices):
            raise ValueError(f"{self.name}: device {device.name} is defined twice")
        self.devices.append(device)
        return device

    def nets(self):
        names = []
        for d in self.devices:
            for net in (d.drain, d.gate, d.source, d.body):
                if net not in names:
                    names.append(net)
        return names

    def check(self):
        nets = set(self.nets())
        missing = [p for p in self.ports if p not in nets]
        if missing:
            raise ValueError(f"{self.name}: ports {missing} reach no device")
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"{self.name}: a port is listed twice")
