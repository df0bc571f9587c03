"""Mismatch shares of the delay cell's stage delay."""

import math
import re
from dataclasses import dataclass

from lilmatch import kit as kitfacts


class ShareError(ValueError):
    """A netlist or a figure that the share analysis cannot use; the message says which."""


@dataclass(frozen=True)
class Role:
    """One schematic device of the cell, by model, terminal nets and bias class."""

    name: str
    model: str
    polarity: str
    gate: str
    drain: str
    source: str
    body: str
    bias: str


@dataclass(frozen=True)
class Finger:
    """One transistor line of an extracted netlist."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    parameters: str
    line: int


@dataclass(frozen=True)
class Subcircuit:
    """A subcircuit as read: its ports, transistors and the passive lines kept verbatim."""

    name: str
    ports: tuple
    fingers: tuple
    passives: tuple


# Edges of a stage: the followers an edge passes, and the starving device that feeds each node
EDGES = {
    "rise": {"followers": ("MN1", "MP2"), "starve_n": "MN1S", "starve_p": "MP2S"},
    "fall": {"followers": ("MP1", "MN2"), "starve_n": "MN2S", "starve_p": "MP1S"},
}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def roles(circuit):
    """One role for every transistor of a schematic circuit that carries current.

    A MOS capacitor, with drain and source on one net, is left out: its threshold moves only its
    capacitance, which no copy's drain current can show.
    """
    found = []
    for device in circuit.devices:
        kind = kitfacts.DEVICES.get(getattr(device, "kind", ""))
        if kind is None or not hasattr(device, "g"):
            raise ShareError(f"{circuit.name}: device {device.name} is no MOS device of the kit")
        if device.d == device.s:
            continue
        bias = "starve" if device.role == "starve" else "follower"
        found.append(Role(device.name, kind.model, kind.polarity, device.g, device.d, device.s, kind.body, bias))
    return tuple(found)


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(rf"({NUMBER.pattern})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ShareError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_subcircuit(text, name):
    """The subcircuit NAME of a netlist: transistors as fingers, capacitors and resistors kept as lines."""
    lines, numbers = [], []
    for count, raw in enumerate(text.split("\n"), start=1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
            numbers.append(count)

    # Find the block
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise ShareError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise ShareError(f"the definition of {name} has no .ends")
    ports = tuple(lines[start].split()[2:])

    # Read its lines
    fingers, passives = [], []
    for index in range(start + 1, ends[0]):
        line, where = lines[index], numbers[index]
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x":
            fingers.append(_finger(words, where))
        elif letter in "cr":
            if len(words) < 4 or "=" in "".join(words[:3]):
                raise ShareError(f"line {where}: '{line}' is no two-terminal element with a value")
            number(words[3].split("=")[-1])
            passives.append(line)
        else:
            raise ShareError(f"line {where}: '{line}' is an element that the share analysis does not hold")
    return Subcircuit(lines[start].split()[1], ports, tuple(fingers), tuple(passives))


def _finger(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    line = " ".join(words)
    if len(nodes) != 5 or words[1:6] != nodes:
        raise ShareError(f"line {where}: '{line}' is no transistor line (name, four nets, model, then settings)")
    values = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        if not key or not value:
            raise ShareError(f"line {where}: '{setting}' is no setting")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise ShareError(f"line {where}: '{line}' gives no {key}")
    for key in ("m", "mult", "nf"):
        if key in values and number(values[key]) != 1:
            raise ShareError(f"line {where}: '{line}' has {key} = {values[key]}, and each finger must stand on its own line")
    drain, gate, source, body, model = nodes
    try:
        width, length = number(values["w"]), number(values["l"])
    except ShareError as error:
        raise ShareError(f"line {where}: {error}") from None
    return Finger(words[0], model, drain, gate, source, body, width, length, " ".join(settings), where)


def classify(subcircuit, cell_roles):
    """Every finger under exactly one role; a finger that fits none, or a role with none, fails.

    A MOS capacitor, drain and source on one net, belongs to no role and is passed over.
    """
    found = {role.name: [] for role in cell_roles}
    for finger in subcircuit.fingers:
        if finger.drain == finger.source:
            continue
        fits = [role for role in cell_roles if _fits(finger, role)]
        if len(fits) != 1:
            raise ShareError(f"line {finger.line}: device {finger.name} ({finger.model}, gate {finger.gate}, "
                             f"channel {finger.drain} to {finger.source}) fits {len(fits)} roles, not one")
        found[fits[0].name].append(finger)
    if missing := [name for name, fingers in found.items() if not fingers]:
        raise ShareError(f"{subcircuit.name} has no device for the roles {', '.join(missing)}")
    for name, fingers in found.items():
        if len({(finger.width, finger.length) for finger in fingers}) != 1:
            raise ShareError(f"the fingers of {name} differ in size, so one copy cannot stand for them")
    return found


def probe(subcircuit, classified, name, parameter, defaults=None):
    """A copy of the subcircuit under NAME with a gate shift source in series with each role's gates.

    Fingers under no role, the MOS capacitors, keep their own gate. The source of role R lies between the role's gate net and a new net that takes the gates of
    all its fingers, and holds the parameter PARAMETER(R) (V). defaults, a dict of parameter
    names and values, makes those subcircuit parameters that each instance can set.
    """
    nets = {net.lower() for finger in subcircuit.fingers for net in (finger.drain, finger.gate, finger.source, finger.body)}
    nets |= {port.lower() for port in subcircuit.ports}
    header = f".subckt {name} {' '.join(subcircuit.ports)}"
    if defaults:
        header += " params: " + " ".join(f"{key}={value}" for key, value in defaults.items())
    gates, lines = {}, [header]
    for role, fingers in classified.items():
        gate = f"shifted_{role.lower()}"
        if gate in nets:
            raise ShareError(f"{subcircuit.name} already has a net {gate}")
        gates.update({finger.name: gate for finger in fingers})
        lines.append(f"vshift_{role.lower()} {gate} {fingers[0].gate} dc {{{parameter(role)}}}")
    for finger in subcircuit.fingers:
        gate = gates.get(finger.name, finger.gate)
        lines.append(f"{finger.name} {finger.drain} {gate} {finger.source} {finger.body} {finger.model} {finger.parameters}")
    lines += [*subcircuit.passives, f".ends {name}"]
    return "\n".join(lines) + "\n"


def _fits(finger, role):
    same = str.lower
    return (same(finger.model) == same(role.model) and same(finger.gate) == same(role.gate)
            and same(finger.body) == same(role.body)
            and {same(finger.drain), same(finger.source)} == {same(role.drain), same(role.source)})


def _check(values, names, what):
    for name in names:
        value = values.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ShareError(f"{what} of {name} is {value!r}, not a finite number")


def shares(sensitivity, sigma_v):
    """Shares of one line: sensitivity {(role, edge): ps/mV} and input-referred sigma {role: mV}.

    Returns the follower and starving shares of the worse edge each, the model sigma of the
    worse edge, each edge's figures and each role's delay sigma on each edge (ps). The model
    sigma of an edge takes every role, also those that the edge does not name (others).
    """
    names = sorted({name for edge in EDGES.values() for name in (*edge["followers"], edge["starve_n"], edge["starve_p"])}
                   | {role for role, _ in sensitivity} | set(sigma_v))
    _check(sigma_v, names, "the input-referred sigma")
    if negative := [name for name in names if sigma_v[name] < 0]:
        raise ShareError(f"the input-referred sigma of {', '.join(negative)} is negative")
    _check({f"{role} {edge}": value for (role, edge), value in sensitivity.items()},
           [f"{role} {edge}" for role in names for edge in EDGES], "the sensitivity")

    # Delay sigma of each role on each edge
    timing = {(role, edge): abs(sensitivity[role, edge]) * sigma_v[role] for role in names for edge in EDGES}

    # Shares of each edge
    edges = {}
    for edge, parts in EDGES.items():
        named = {*parts["followers"], parts["starve_n"], parts["starve_p"]}
        edges[edge] = {
            "followers": math.hypot(*(timing[role, edge] for role in parts["followers"])),
            "starve_n": timing[parts["starve_n"], edge],
            "starve_p": timing[parts["starve_p"], edge],
            "others": math.hypot(*(timing[role, edge] for role in names if role not in named)),
            "model": math.hypot(*(timing[role, edge] for role in names)),
        }

    def worse(part):
        edge = max(EDGES, key=lambda name: edges[name][part])
        return edges[edge][part], edge

    return {
        "follower_share_ps": worse("followers"),
        "starve_n_share_ps": worse("starve_n"),
        "starve_p_share_ps": worse("starve_p"),
        "model_sigma_ps": worse("model"),
        "edges": edges,
        "timing": timing,
    }


def worst_line(results):
    """The largest of each share over the lines {line: shares(...)}, with its line and edge."""
    if not results:
        raise ShareError("no line gave shares")
    picked = {}
    for part in ("follower_share_ps", "starve_n_share_ps", "starve_p_share_ps", "model_sigma_ps"):
        line = max(results, key=lambda name: results[name][part][0])
        value, edge = results[line][part]
        picked[part] = (value, line, edge)
    return picked


def input_sigma(currents, step):
    """Input-referred sigma (mV) of copies: the sigma of their drain current over their mean g_m.

    currents holds each copy's drain current (A) at gate steps of -step, 0 and +step (V).
    Returns the sigma, the mean g_m (S) and the mean current magnitude (A).
    """
    if len(currents) < 3:
        raise ShareError(f"{len(currents)} copies are too few for a sigma")
    for copy in currents:
        if len(copy) != 3 or not all(isinstance(value, float) and math.isfinite(value) for value in copy):
            raise ShareError(f"a copy gave {copy!r}, not three finite currents")
    if not (isinstance(step, float) and step > 0):
        raise ShareError(f"the gate step {step!r} is no positive number")
    middle = [copy[1] for copy in currents]
    mean = sum(middle) / len(middle)
    spread = math.sqrt(sum((value - mean) ** 2 for value in middle) / (len(middle) - 1))
    gain = sum(abs(copy[2] - copy[0]) for copy in currents) / (2 * step * len(currents))
    if gain <= 0:
        raise ShareError("the copies show no transconductance")
    return spread / gain * 1e3, gain, abs(mean)


def read_copies(path, groups, count):
    """Each group's COUNT copies as three currents each, from one wrdata file of a copies deck."""
    if not path.is_file():
        raise ShareError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) != 4:
        raise ShareError(f"{path.name} holds {len(rows) - 1} sweep points, not 3")
    names = [name.lower() for name in rows[0]]
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        try:
            columns[name] = [float(row[index]) for row in rows[1:]]
        except (ValueError, IndexError):
            raise ShareError(f"{path.name}: column {name} is not three numbers") from None
    currents = {}
    for group in groups:
        wanted = [f"vcopy_{group}_{index:02d}#branch" for index in range(count)]
        if missing := [name for name in wanted if name not in columns]:
            raise ShareError(f"{path.name} lacks {missing[0]}")
        currents[group] = [tuple(columns[name]) for name in wanted]
    return currents
