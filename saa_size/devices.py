from dataclasses import dataclass, field

from .kits import Kit


class DeviceError(ValueError):
    pass


def _positive(owner, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceError(f"{owner}: {name} must be a number, got {value!r}")
    if not value > 0:
        raise DeviceError(f"{owner}: {name} must be positive, got {value!r}")


def _count(owner, name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DeviceError(f"{owner}: {name} must be a whole number of at least 1, got {value!r}")


def _net(owner, name, value):
    if not isinstance(value, str) or not value or any(c.isspace() for c in value):
        raise DeviceError(f"{owner}: net {name} must be a name without spaces, got {value!r}")


@dataclass(frozen=True)
class Mosfet:
    name: str
    kit: Kit
    device: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float
    fingers: int = 1
    multiplier: int = 1
    role: str = ""

    def __post_init__(self):
        owner = f"MOSFET {self.name!r}"
        if not isinstance(self.kit, Kit):
            raise DeviceError(f"{owner}: kit must be a Kit, got {self.kit!r}")
        minimum = self.kit.minimum_length_um(self.device)
        _positive(owner, "W", self.w_um)
        _positive(owner, "L", self.l_um)
        _count(owner, "fingers", self.fingers)
        _count(owner, "multiplier", self.multiplier)
        for terminal in ("drain", "gate", "source", "body"):
            _net(owner, terminal, getattr(self, terminal))
        if self.l_um < minimum - 1e-9:
            raise DeviceError(f"{owner}: L of {self.l_um} um is below the {minimum} um minimum of {self.device}")

    @property
    def total_width_um(self):
        return self.w_um * self.fingers * self.multiplier

    @property
    def is_pmos(self):
        return self.kit.is_pmos(self.device)

    @property
    def gate_area_um2(self):
        return self.total_width_um * self.l_um

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Resistor:
    name: str
    kit: Kit
    device: str
    plus: str
    minus: str
    body: str
    w_um: float
    l_um: float
    role: str = ""

    def __post_init__(self):
        owner = f"resistor {self.name!r}"
        if not isinstance(self.kit, Kit):
            raise DeviceError(f"{owner}: kit must be a Kit, got {self.kit!r}")
        if not self.kit.is_resistor(self.device):
            raise DeviceError(f"{owner}: {self.device} is not a resistor of {self.kit.value}")
        _positive(owner, "W", self.w_um)
        _positive(owner, "L", self.l_um)
        for terminal in ("plus", "minus", "body"):
            _net(owner, terminal, getattr(self, terminal))

    @property
    def terminals(self):
        return (self.plus, self.minus, self.body)


@dataclass(frozen=True)
class Capacitor:
    name: str
    kit: Kit
    device: str
    top: str
    bottom: str
    w_um: float
    l_um: float
    role: str = ""

    def __post_init__(self):
        owner = f"capacitor {self.name!r}"
        if not isinstance(self.kit, Kit):
            raise DeviceError(f"{owner}: kit must be a Kit, got {self.kit!r}")
        if not self.kit.is_capacitor(self.device):
            raise DeviceError(f"{owner}: {self.device} is not a capacitor of {self.kit.value}")
        _positive(owner, "W", self.w_um)
        _positive(owner, "L", self.l_um)
        for terminal in ("top", "bottom"):
            _net(owner, terminal, getattr(self, terminal))

    @property
    def terminals(self):
        return (self.top, self.bottom)

    @property
    def area_um2(self):
        return self.w_um * self.l_um


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    connections: tuple
    count: int = 1

    def __post_init__(self):
        owner = f"instance {self.name!r}"
        _count(owner, "count", self.count)
        for index, net in enumerate(self.connections):
            _net(owner, f"{index + 1}", net)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple = ()
    instances: tuple = ()
    notes: tuple = field(default=())

    def __post_init__(self):
        owner = f"cell {self.name!r}"
        if not self.ports:
            raise DeviceError(f"{owner}: a cell needs ports")
        for port in self.ports:
            _net(owner, "port", port)
        if len(set(self.ports)) != len(self.ports):
            raise DeviceError(f"{owner}: ports repeat in {self.ports}")
        names = [d.name for d in self.devices] + [i.name for i in self.instances]
        if len(set(names)) != len(names):
            raise DeviceError(f"{owner}: device or instance names repeat")
        if not names:
            raise DeviceError(f"{owner}: a cell needs at least one device or instance")

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.terminals)
        for instance in self.instances:
            found.update(instance.connections)
        return found
