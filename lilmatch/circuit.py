"""Circuit intent: devices, instances and ports of a cell."""

from dataclasses import dataclass, field

from lilmatch import kit as kitfacts

# Source and drain extent beside the gate of a one-finger device from the generator (um)
SD_EXTENT = 0.29


@dataclass(frozen=True)
class Mos:
    """One MOS device of a cell, by terminal nets."""

    name: str
    kind: str
    d: str
    g: str
    s: str
    w: float
    l: float
    nf: int = 1
    role: str = ""

    @property
    def polarity(self) -> str:
        return kitfacts.DEVICES[self.kind].polarity

    @property
    def body(self) -> str:
        return kitfacts.DEVICES[self.kind].body

    @property
    def gate_area(self) -> float:
        return self.w * self.l * self.nf

    def renamed(self, prefix: str, nets: dict) -> "Mos":
        """Return this device inside an instance: prefixed name, nets mapped."""
        def net(name):
            return nets.get(name, f"{prefix}/{name}" if name not in ("VDD", "VSS") else name)
        return Mos(f"{prefix}/{self.name}", self.kind, net(self.d), net(self.g), net(self.s),
                   self.w, self.l, self.nf, self.role)


def _mapped(prefix, nets, name):
    return nets.get(name, f"{prefix}/{name}" if name not in ("VDD", "VSS") else name)


@dataclass(frozen=True)
class Bipolar:
    """One fixed-layout bipolar device of a cell, by terminal nets."""

    name: str
    kind: str
    emitter: str
    c: str
    b: str
    e: str
    role: str = ""

    @property
    def terminals(self):
        return (self.c, self.b, self.e)

    @property
    def model(self) -> str:
        return kitfacts.BIPOLARS[self.kind].model(self.emitter)

    def renamed(self, prefix: str, nets: dict) -> "Bipolar":
        c, b, e = (_mapped(prefix, nets, net) for net in self.terminals)
        return Bipolar(f"{prefix}/{self.name}", self.kind, self.emitter, c, b, e, self.role)


@dataclass(frozen=True)
class Resistor:
    """One poly resistor strip of a cell: two ends and the body terminal under it."""

    name: str
    kind: str
    variant: str
    a: str
    b: str
    body: str
    l: float
    role: str = ""

    @property
    def terminals(self):
        return (self.a, self.b, self.body)

    @property
    def model(self) -> str:
        return kitfacts.RESISTORS[self.kind].model(self.variant)

    @property
    def w(self) -> float:
        return kitfacts.RESISTORS[self.kind].widths[self.variant]

    def renamed(self, prefix: str, nets: dict) -> "Resistor":
        a, b, body = (_mapped(prefix, nets, net) for net in self.terminals)
        return Resistor(f"{prefix}/{self.name}", self.kind, self.variant, a, b, body, self.l, self.role)


@dataclass
class Instance:
    """A subcell placed in a cell, with its ports tied to the cell's nets."""

    name: str
    cell: "Circuit"
    nets: dict


@dataclass
class Circuit:
    """A cell's intent: ports, its own devices and its subcell instances."""

    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, name, kind, d, g, s, w, l, nf=1, role=""):
        kitfacts.check_mos(kind, w, l, nf)
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} is defined twice")
        self.devices.append(Mos(name, kind, d, g, s, w, l, nf, role))
        return self.devices[-1]

    def _unique(self, name):
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} is defined twice")

    def add_bipolar(self, name, kind, emitter, c, b, e, role=""):
        kitfacts.check_bipolar(kind, emitter)
        self._unique(name)
        self.devices.append(Bipolar(name, kind, emitter, c, b, e, role))
        return self.devices[-1]

    def add_resistor(self, name, kind, variant, a, b, body, l, role=""):
        kitfacts.check_resistor(kind, variant, l)
        self._unique(name)
        self.devices.append(Resistor(name, kind, variant, a, b, body, l, role))
        return self.devices[-1]

    def place(self, name, cell, **nets):
        missing = set(cell.ports) - set(nets)
        if missing:
            raise ValueError(f"{self.name}: instance {name} leaves ports {sorted(missing)} unconnected")
        self.instances.append(Instance(name, cell, nets))

    def flat(self):
        """Every device of the cell and its subcells, with hierarchical names."""
        devices = list(self.devices)
        for inst in self.instances:
            for device in inst.cell.flat():
                devices.append(device.renamed(inst.name, inst.nets))
        return devices

    def subcells(self):
        """Subcell definitions that this cell needs, children first, each once."""
        seen, order = set(), []
        for inst in self.instances:
            for cell in inst.cell.subcells() + [inst.cell]:
                if cell.name not in seen:
                    seen.add(cell.name)
                    order.append(cell)
        return order

    def nets(self):
        names = set(self.ports)
        for device in self.flat():
            names.update(getattr(device, "terminals", None) or (device.d, device.g, device.s))
        return names

    def check_names(self):
        """Refuse net names that SPICE, which ignores case, would merge."""
        seen = {}
        for name in sorted(self.nets()):
            other = seen.setdefault(name.lower(), name)
            if other != name:
                raise ValueError(f"{self.name}: nets {other} and {name} differ only in case")
        return self
