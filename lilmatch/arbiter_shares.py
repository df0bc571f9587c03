"""Offset shares of the arbiter's device roles."""

import math
import os
import re
from dataclasses import dataclass

from lilmatch import kit as kitfacts
from lilmatch import netcap
from lilmatch.shares import NUMBER, Role, ShareError, classify

# Starting states of a decision: latch preset to Q = 0 and to Q = 1
STATES = ("zero", "one")

GROUPS = ("buffer_first", "buffer_second", "request", "pair_n", "pair_p", "filter", "gating", "latch", "output",
          "other")

# Top-level groups by schematic device name; the buffers and the cross-coupled pairs are found otherwise
NAMED_GROUPS = (
    ("request", re.compile(r"M[NP][AB]R")),
    ("filter", re.compile(r"M[NP]F[AB]")),
    ("gating", re.compile(r"M[NP]G\w+")),
    ("latch", re.compile(r"M[NP]L\w+")),
    ("output", re.compile(r"M[NP]O\w*")),
)

HAND_WINDOW = (0.667, 1.5)

RECORD = re.compile(rf"^shares (\w+) (\w+)((?: +{NUMBER.pattern})+)\s*$", re.M)


@dataclass(frozen=True)
class Part:
    """What a role stands for in the schematic: its devices, finger count and size, and its group."""

    devices: tuple
    fingers: int
    width: float
    length: float
    group: str


@dataclass(frozen=True)
class Copy:
    """One arbiter of the bench: the role it shifts (None for none), the sign of the shift and its starting state."""

    role: str | None
    sign: int
    state: str

    @property
    def label(self):
        if self.role is None:
            return f"nominal_{self.state}"
        return f"{self.role}_{'plus' if self.sign > 0 else 'minus'}_{self.state}"


def group_of(device, buffers):
    """The group of one flat schematic device; buffers maps each tap_buffer instance to its input net."""
    prefix, _, name = device.name.rpartition("/")
    top = prefix.split("/")[0] if prefix else ""
    if top in buffers:
        return "buffer_first" if device.g == buffers[top] else "buffer_second"
    if device.role.startswith("pair_n"):
        return "pair_n"
    if device.role.startswith("pair_p"):
        return "pair_p"
    if not prefix:
        for group, pattern in NAMED_GROUPS:
            if pattern.fullmatch(name):
                return group
    return "other"


def _role_name(names, taken):
    if len(names) == 1:
        base = names[0]
    else:
        base = os.path.commonprefix(list(names)).rstrip("_/")
        if len(base) < 2:
            base = f"{names[0]}_{len(names)}"
    name = re.sub(r"\W", "_", base.replace("/", "_")).lower()
    if name in taken:
        raise ShareError(f"two roles would both be named {name}")
    return name


def roles(circuit):
    """The roles of a schematic circuit, flattened, with extracted net names.

    Devices with the same model, gate and channel nets form one role with several fingers.
    Dummies and MOS capacitors, drain and source on one net, carry no current and get no role.
    """
    buffers = {instance.name: instance.nets["IN"] for instance in circuit.instances
               if instance.cell.name == "tap_buffer"}
    merged = {}
    for device in circuit.flat():
        kind = kitfacts.DEVICES.get(getattr(device, "kind", ""))
        if kind is None or not hasattr(device, "g"):
            raise ShareError(f"{circuit.name}: device {device.name} is no MOS device of the kit")
        if device.d == device.s:
            continue
        nets = tuple(netcap.flat_name(net) for net in (device.g, device.d, device.s))
        key = (kind.model, nets[0].lower(), frozenset((nets[1].lower(), nets[2].lower())))
        merged.setdefault(key, []).append((device, kind, nets))

    # Name each role and check that its devices agree
    found, parts = [], {}
    for members in merged.values():
        device, kind, (gate, drain, source) = members[0]
        name = _role_name([member.name for member, _, _ in members], parts)
        groups = {group_of(member, buffers) for member, _, _ in members}
        sizes = {(member.w, member.l) for member, _, _ in members}
        if len(groups) != 1 or len(sizes) != 1:
            raise ShareError(f"{circuit.name}: devices {', '.join(member.name for member, _, _ in members)} share "
                             "their nets but differ in group or size")
        found.append(Role(name, kind.model, kind.polarity, gate, drain, source, kind.body, "logic"))
        parts[name] = Part(tuple(member.name for member, _, _ in members), sum(member.nf for member, _, _ in members),
                           device.w, device.l, groups.pop())
    if not found:
        raise ShareError(f"{circuit.name} has no device that carries current")
    return tuple(found), parts


def match(subcircuit, cell_roles, parts):
    """Fingers of the extracted subcircuit under each role, checked against the schematic's count and size."""
    classified = classify(subcircuit, cell_roles)
    for name, fingers in classified.items():
        part = parts[name]
        if len(fingers) != part.fingers:
            raise ShareError(f"role {name} ({', '.join(part.devices)}) has {len(fingers)} fingers in "
                             f"{subcircuit.name}, not {part.fingers}")
        finger = fingers[0]
        same = math.isclose(finger.width, part.width, rel_tol=1e-6) and math.isclose(finger.length, part.length, rel_tol=1e-6)
        if not same:
            raise ShareError(f"role {name} is drawn {finger.width:g}/{finger.length:g} in {subcircuit.name}, "
                             f"not {part.width:g}/{part.length:g}")
    return classified


def plan(role_names):
    """Every arbiter of the bench: per state a nominal one, then each role shifted up and down."""
    copies = []
    for state in STATES:
        copies.append(Copy(None, 0, state))
        copies += [Copy(name, sign, state) for name in role_names for sign in (1, -1)]
    return tuple(copies)


def read_records(text):
    """The 'shares KIND INDEX numbers' lines of an ngspice log, by (kind, index)."""
    records = {}
    for kind, index, numbers in RECORD.findall(text):
        if (kind, index) in records:
            raise ShareError(f"ngspice printed the record {kind} {index} twice")
        records[kind, index] = [float(value) for value in numbers.split()]
    return records


@dataclass(frozen=True)
class Bracket:
    """The search of one arbiter: the source skews of B around its offset, and the pin leads seen there (ps).

    An end is seen once a decision there fell on its side. A fresh search tests its low end, then
    the high end. While one end is unseen, the next run tests that end, and a test that does not
    close the bracket pushes it out by four times the reach. A closed bracket is halved.
    """

    low: float
    high: float
    seen_low: bool
    seen_high: bool
    lead_low: float
    lead_high: float
    reach: float
    bad: int = 0
    late: int = 0
    steps: int = 0

    def done(self, resolution):
        return self.seen_low and self.seen_high and self.high - self.low <= resolution * (1 + 1e-6)

    @property
    def offset(self):
        return (self.lead_low + self.lead_high) / 2

    @property
    def skew(self):
        return (self.low + self.high) / 2


def start(centre, width):
    """A fresh search about a predicted skew (ps), first testing both ends of WIDTH."""
    if not (math.isfinite(centre) and math.isfinite(width) and width > 0):
        raise ShareError(f"a search needs a finite centre and a positive width, not {centre!r} and {width!r}")
    return Bracket(centre - width / 2, centre + width / 2, False, False, 0.0, 0.0, width)


def read_brackets(records, previous):
    """The brackets after one run, from its 'shares copy' records, counts added to those before."""
    found = []
    for index, old in enumerate(previous):
        values = records.get(("copy", str(index)))
        if values is None:
            raise ShareError(f"ngspice printed no record for arbiter {index}")
        if len(values) != 10 or not all(math.isfinite(value) for value in values):
            raise ShareError(f"the record of arbiter {index} is {values}, not ten finite numbers")
        low, high, seen_low, seen_high, lead_low, lead_high, reach, bad, late, steps = values
        if seen_low not in (0, 1) or seen_high not in (0, 1) or low > high:
            raise ShareError(f"the record of arbiter {index} is {values}, which is no bracket")
        found.append(Bracket(low, high, bool(seen_low), bool(seen_high), lead_low, lead_high, reach,
                             old.bad + round(bad), old.late + round(late), old.steps + round(steps)))
    return found


def predict(leads, skews, plus_zero):
    """Centres (ps of source skew) for the other three arbiters of a role, from its Q = 0 arbiter shifted up.

    leads and skews hold the nominal offset at the pins and the source skew of B at balance, by
    state. The drivers' own skew differs by state, so each search is centred on the nominal skew
    moved by the predicted change of the offset. The response is taken as linear in the shift and
    alike from both states.
    """
    moved = plus_zero - leads["zero"]
    return {(-1, "zero"): skews["zero"] - moved, (1, "one"): skews["one"] + moved, (-1, "one"): skews["one"] - moved}


def offsets(brackets, resolution):
    """The offset (ps) of every arbiter; an open or wide bracket, or a faulty decision, fails."""
    found = {}
    for copy, bracket in brackets.items():
        if not bracket.done(resolution):
            raise ShareError(f"the bisection of {copy.label} did not bracket its offset within {resolution} ps "
                             f"in {bracket.steps} runs: {bracket.low:+.3f} to {bracket.high:+.3f} ps, ends seen "
                             f"{bracket.seen_low:d} and {bracket.seen_high:d}")
        if bracket.bad > 0:
            raise ShareError(f"{copy.label} made {bracket.bad} faulty decisions")
        found[copy] = bracket.offset
    return found


def chunks(items, size):
    """Items in runs of at most SIZE, in order."""
    if size < 1:
        raise ShareError(f"a run needs room for one arbiter, not {size}")
    items = list(items)
    return [items[start:start + size] for start in range(0, len(items), size)]


def sensitivities(found, shift):
    """Offset per gate shift (ps/mV) of each role and state, and the bend of each (ps).

    The bend is the mean of the two shifted offsets less the nominal one, which a linear
    response keeps at zero.
    """
    if not (isinstance(shift, float) and shift > 0):
        raise ShareError(f"the gate shift {shift!r} is no positive number")
    nominal = {copy.state: value for copy, value in found.items() if copy.role is None}
    shifted = {(copy.role, copy.sign, copy.state): value for copy, value in found.items() if copy.role is not None}
    result, bend = {}, {}
    for role, sign, state in shifted:
        if sign < 0:
            continue
        if (role, -1, state) not in shifted or state not in nominal:
            raise ShareError(f"role {role} from state {state} lacks its other shift or its nominal arbiter")
        plus, minus = shifted[role, 1, state], shifted[role, -1, state]
        result[role, state] = (plus - minus) / (2 * shift * 1e3)
        bend[role, state] = (plus + minus) / 2 - nominal[state]
    return result, bend


def _check(values, names, what):
    for name in names:
        value = values.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ShareError(f"{what} of {name} is {value!r}, not a finite number")


def share_table(sensitivity, sigma_v, parts):
    """Shares of every role, group and the model, per state, and the larger state of each.

    sensitivity holds ps/mV by (role, state), sigma_v the input-referred sigma (mV) by role. A
    group's share is the root-sum-square of its roles, the model sigma that of every role.
    """
    names = list(parts)
    _check(sigma_v, names, "the input-referred sigma")
    if negative := [name for name in names if sigma_v[name] < 0]:
        raise ShareError(f"the input-referred sigma of {', '.join(negative)} is negative")
    keys = [(name, state) for name in names for state in STATES]
    _check({f"{name} {state}": sensitivity.get((name, state)) for name, state in keys},
           [f"{name} {state}" for name, state in keys], "the sensitivity")

    # Offset sigma of each role, then of each group and of all
    timing = {(name, state): abs(sensitivity[name, state]) * sigma_v[name] for name, state in keys}
    groups = {state: {group: math.hypot(*(timing[name, state] for name in names if parts[name].group == group))
                      for group in GROUPS} for state in STATES}
    model = {state: math.hypot(*(timing[name, state] for name in names)) for state in STATES}

    # Take the larger state of each; on a tie the first
    def larger(values):
        state = max(STATES, key=lambda name: values[name])
        return values[state], state

    return {
        "timing": timing,
        "groups": groups,
        "model": model,
        "group_share_ps": {group: larger({state: groups[state][group] for state in STATES}) for group in GROUPS},
        "model_sigma_ps": larger(model),
    }


def hand_ratio(sensitivity_sum, slew):
    """The summed sensitivity (ps/mV) of the roles on pin A times the slew of A (mV/ps).

    A positive shift on A's gates makes A switch earlier by shift over slew, so the lead of B at
    the balance point falls by that much. The sign is turned so that the ratio is near +1.
    """
    for value, what in ((sensitivity_sum, "sensitivity sum"), (slew, "slew")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ShareError(f"the {what} {value!r} is no finite number")
    if slew <= 0:
        raise ShareError(f"the slew of A is {slew!r} mV/ps, not a rising edge")
    return -sensitivity_sum * slew


def worse_hand(ratios):
    """The state whose hand ratio lies farther from 1 on a log scale; a ratio at or below zero is the worst."""
    if not ratios:
        raise ShareError("no state gave a hand ratio")

    def distance(state):
        ratio = ratios[state]
        return math.inf if ratio <= 0 else abs(math.log(ratio))
    state = max(ratios, key=distance)
    return ratios[state], state


def hand_window(ratio):
    """Where a hand ratio lies against the row's window: below, inside or above."""
    low, high = HAND_WINDOW
    if ratio < low:
        return "below"
    if ratio > high:
        return "above"
    return "inside"
