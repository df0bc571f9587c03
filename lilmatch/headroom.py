"""Headroom of every MOS device of an extracted cell at one operating point."""

import re
from dataclasses import dataclass

from lilmatch.circuit import Mos

RAILS = ("VDD", "VSS")

# Roles whose devices need no saturation margin: capacitors and the start-up switches
NOT_SATURATED = ("gate_cap", "ref_cap", "start")

MOS_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(nfet_01v8|pfet_01v8)\s+(.*)$", re.I)
SIZE = re.compile(r"\b(w|l)=([0-9.eE+-]+)", re.I)
DEVICE_LINE = re.compile(r"^headroom: (\S+) (\S+) vgs (\S+) vds (\S+) vth (\S+) vdsat (\S+)$", re.M)


class HeadroomError(ValueError):
    """A netlist, an operating point or a device that cannot be read; the message names it."""


@dataclass(frozen=True)
class Margin:
    """One device at one operating point (V)."""

    group: str
    role: str
    instance: str
    vgs: float
    vds: float
    vth: float
    vdsat: float

    @property
    def overdrive(self):
        return abs(self.vgs) - abs(self.vth)

    @property
    def saturation(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def judged(self):
        return self.role not in NOT_SATURATED


def instances(text, cell):
    """The MOS instances of subcircuit CELL in an extracted netlist."""
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text or "", re.S | re.M | re.I)
    if not found:
        raise HeadroomError(f"netlist: no subcircuit {cell}")
    devices = []
    for line in found.group(0).split("\n"):
        match = MOS_LINE.match(line.strip())
        if not match:
            continue
        sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(match.group(7)))
        if "w" not in sizes or "l" not in sizes:
            raise HeadroomError(f"netlist: {match.group(1)} has no w or l")
        devices.append(Mos(match.group(1), match.group(6), match.group(2), match.group(3), match.group(4),
                           sizes["w"], sizes["l"]))
    if not devices:
        raise HeadroomError(f"netlist: {cell} holds no MOS device")
    return devices


def group_name(name):
    """The name of a unit's device group: MPF12 and MN1_2 become MPF and MN1."""
    return re.sub(r"_?\d+$", "", name) if re.search(r"\d$", name) else name


def _key(kind, d, g, s, w, l):
    """A device's identity by kind, nets and size; Magic writes some net names in lower case."""
    return (kind, d.upper(), g.upper(), s.upper(), round(w, 3), round(l, 3))


def match(devices, circuit):
    """{instance: (group, role)} for every extracted device; a dummy on one rail is left out."""
    keyed = {}
    for device in circuit.devices:
        if hasattr(device, "g"):
            key = _key(device.kind, device.d, device.g, device.s, device.w, device.l)
            keyed.setdefault(key, []).append(device)

    # Name a group of units after its first unit, without the unit's number
    intent = {key: (group_name(units[0].name) if len(units) > 1 else units[0].name, units[0].role)
              for key, units in keyed.items()}
    matched = {}
    for device in devices:
        key = _key(device.kind, device.d, device.g, device.s, device.w, device.l)
        swapped = _key(device.kind, device.s, device.g, device.d, device.w, device.l)
        if key in intent or swapped in intent:
            matched[device.name] = intent.get(key) or intent[swapped]
        elif len({device.d.upper(), device.g.upper(), device.s.upper()} & set(RAILS)) == 1 and \
                len({device.d.upper(), device.g.upper(), device.s.upper()}) == 1:
            continue
        else:
            raise HeadroomError(f"match: {device.name} ({device.kind} {device.w}/{device.l} um, "
                                f"d {device.d}, g {device.g}, s {device.s}) is no device of the intent")
    return matched


def probe_lines(devices, matched, top):
    """Control lines that print each matched device's operating point, prefixed 'headroom:'."""
    lines = []
    for device in devices:
        if device.name not in matched:
            continue
        path = f"@m.{top}.{device.name.lower()}.msky130_fd_pr__{device.kind}"
        for name in ("vgs", "vds", "vth", "vdsat"):
            lines.append(f"let {name}_now = {path}[{name}]")
        lines.append(f'echo "headroom: {device.name} $label vgs $&vgs_now vds $&vds_now vth $&vth_now '
                     f'vdsat $&vdsat_now"')
    return lines


def read(text, matched, label):
    """The margins printed under LABEL, one per matched device; a missing or garbled device fails."""
    margins = {}
    for instance, found_label, *values in DEVICE_LINE.findall(text or ""):
        if found_label != label:
            continue
        if instance not in matched:
            raise HeadroomError(f"read: {instance} was printed but is no matched device")
        try:
            vgs, vds, vth, vdsat = (float(value) for value in values)
        except ValueError:
            raise HeadroomError(f"read: {instance} at {label} printed {values}, which are not all numbers") from None
        group, role = matched[instance]
        margins[instance] = Margin(group, role, instance, vgs, vds, vth, vdsat)
    if missing := sorted(set(matched) - set(margins)):
        raise HeadroomError(f"read: no operating point at {label} for {', '.join(missing[:5])}")
    return list(margins.values())


def worst_by_group(margins):
    """{group: the unit with the least saturation margin}, in the groups' first order."""
    worst = {}
    for margin in margins:
        held = worst.get(margin.group)
        if held is None or margin.saturation < held.saturation:
            worst[margin.group] = margin
    return worst


def least(margins):
    """The judged device with the least saturation margin."""
    judged = [margin for margin in margins if margin.judged]
    if not judged:
        raise HeadroomError("least: no device is judged")
    return min(judged, key=lambda margin: margin.saturation)


def table(margins):
    """Rows of the headroom table: group, role, overdrive and saturation margin (mV), judged or not."""
    rows = []
    for group, margin in worst_by_group(margins).items():
        rows.append((group, margin.role, round(margin.overdrive * 1e3), round(margin.saturation * 1e3),
                     "yes" if margin.judged else "no"))
    return rows
