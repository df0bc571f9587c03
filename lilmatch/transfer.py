"""Transfer curve of the fine stage."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lilmatch import edge_model, shares

STAGES = 16
LINES = ("fast", "slow")
TARGET_STAGE_PS = {"fast": 6250.0 / STAGES, "slow": 6640.625 / STAGES}
STATES = ("zero", "one")

# Nets of an extracted delay cell that the block's rows load beyond the cell's own wiring
INNER_NETS = ("mid", "ns1", "ns2", "ps1", "ps2")

RESULT = re.compile(r"^result (\S+) = *(.*?)\s*$", re.M)
EDGE_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
EDGE_HEADER = "# edge  mean_ps  zero_ps  one_ps"


class TransferError(ValueError):
    """A netlist, run output or edge file that the transfer analysis cannot use."""


# Context loads

def wire_capacitance(text, cell):
    """Wire capacitance (F) on each net of subcircuit CELL, every capacitor counted on both of its nets."""
    try:
        subcircuit = shares.read_subcircuit(text, cell)
    except shares.ShareError as error:
        raise TransferError(str(error)) from None
    nets = {port: 0.0 for port in subcircuit.ports}
    for line in subcircuit.passives:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        value = shares.number(words[3].split("=")[-1])
        for net in {words[1], words[2]}:
            nets[net] = nets.get(net, 0.0) + value
    return nets


def _on(nets, name, cell):
    if name not in nets:
        raise TransferError(f"{cell} has no net {name}")
    return nets[name]


def _tap(line, stage):
    return f"t{line[0]}[{stage}]"


def _stage_net(line, stage, net):
    return f"xx{line[0]}{stage}_{net}"


@dataclass(frozen=True)
class Loads:
    """Wire that the block puts on a line beyond the extracted cells' own (F)."""

    taps: dict          # line: 16 loads, on a tap beyond a cell's OUT, the next IN and a tap_buffer's IN
    dummy: dict         # line: load on the input dummy's output beyond OUT and the next IN
    inner: dict         # inner net of a delay cell: mean load beyond the cell's own
    pins: dict          # line: mean tap load beyond OUT, the next IN and the arbiter's input pin

    def spread(self, line):
        """Largest less smallest tap load of LINE (F)."""
        return max(self.taps[line]) - min(self.taps[line])


def context_loads(text):
    """The block's extra wire on the lines, from the extracted netlists of vdl_fine and its cells."""
    block = wire_capacitance(text, "vdl_fine")
    cell = wire_capacitance(text, "delay_cell")
    buffer = wire_capacitance(text, "tap_buffer")
    arbiter = wire_capacitance(text, "arbiter")
    own = _on(cell, "OUT", "delay_cell") + _on(cell, "IN", "delay_cell")

    # Take each tap against the replica's own wiring
    taps, dummy, pins = {}, {}, {}
    for line in LINES:
        totals = [_on(block, _tap(line, stage), "vdl_fine") for stage in range(STAGES)]
        taps[line] = [total - own - _on(buffer, "IN", "tap_buffer") for total in totals]
        pins[line] = float(np.mean(totals)) - own - _on(arbiter, "A" if line == "slow" else "B", "arbiter")
        dummy[line] = _on(block, f"t{line[0]}in", "vdl_fine") - own

    # Take the inner nets of every stage
    inner = {}
    for net in INNER_NETS:
        values = [_on(block, _stage_net(line, stage, net), "vdl_fine") for line in LINES for stage in range(STAGES)]
        inner[net] = float(np.mean(values)) - _on(cell, net, "delay_cell")
    loads = Loads(taps, dummy, inner, pins)
    for name, value in _flat(loads):
        if not math.isfinite(value) or value < 0:
            raise TransferError(f"the block's extra load {name} is {value * 1e15:.3f} fF, which must not be negative")
    return loads


def _flat(loads):
    for line in LINES:
        yield from ((f"{line} tap {stage}", value) for stage, value in enumerate(loads.taps[line]))
        yield f"{line} dummy", loads.dummy[line]
        yield f"{line} pin", loads.pins[line]
    yield from ((f"inner {net}", value) for net, value in loads.inner.items())


# Run output

def read_results(text, names):
    """The values that a deck printed as 'result NAME = VALUE', one for each of NAMES."""
    found = {}
    for name, value in RESULT.findall(text or ""):
        if name not in names:
            continue
        if name in found:
            raise TransferError(f"the run printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise TransferError(f"the run printed {name} = {value!r}, which is no number") from None
        if not math.isfinite(number):
            raise TransferError(f"the run printed {name} = {value!r}, which is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise TransferError(f"the run printed no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return found


def crossing_names(prefix=""):
    """The names under which a block run prints its pin and tap crossings."""
    return [f"{prefix}start", f"{prefix}stop"] + [f"{prefix}{line}_{stage}" for line in LINES for stage in range(STAGES)]


@dataclass(frozen=True)
class Crossings:
    """Rising crossings of VDD / 2 in one block run (ps): pins, then taps 0 to 15 of each line."""

    start: float
    stop: float
    fast: tuple
    slow: tuple

    @classmethod
    def read(cls, text, prefix=""):
        values = read_results(text, crossing_names(prefix))
        taps = {line: tuple(values[f"{prefix}{line}_{stage}"] * 1e12 for stage in range(STAGES)) for line in LINES}
        crossings = cls(values[f"{prefix}start"] * 1e12, values[f"{prefix}stop"] * 1e12, taps["fast"], taps["slow"])
        crossings.check()
        return crossings

    def check(self):
        for line in LINES:
            times = (self.start if line == "slow" else self.stop,) + getattr(self, line)
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise TransferError(f"the {line} line's crossings do not rise from the pin through tap 15: "
                                    f"{', '.join(f'{value:.1f}' for value in times)} ps")

    def stages(self, line):
        """Delay of stages 0 to 15 of LINE (ps); stage 0 runs from the pin, through the input dummy."""
        pin = self.start if line == "slow" else self.stop
        times = (pin,) + getattr(self, line)
        return np.diff(np.asarray(times))

    def sums(self):
        """Slow less fast delay from the pins to each tap (ps), the edges before the arbiters' offsets."""
        return (np.asarray(self.slow) - self.start) - (np.asarray(self.fast) - self.stop)

    def block_error(self, line):
        """Mean delay of stages 1 to 15 of LINE against its locked stage delay (ps)."""
        return float(np.mean(self.stages(line)[1:])) - TARGET_STAGE_PS[line]


# Lock

# A lock further off than this leaves no transfer curve worth measuring: 1 ps in each stage
LOCK_USABLE_PS = 16.0
# A figure that fails every row of the transfer, for a curve that was not measured
NOT_MEASURED = 1000.0


class LockMissed(TransferError):
    """A lock search that left a line too far from its target for the block to be measured."""

    def __init__(self, lock, message):
        super().__init__(message)
        self.lock = lock


def check_lock(lock):
    """Raise LockMissed when either replica ends more than LOCK_USABLE_PS from its target."""
    for line in LINES:
        residual = lock[f"{line}_residual_ps"]
        if not abs(residual) <= LOCK_USABLE_PS:
            raise LockMissed(lock, f"the {line} replica ended {residual:.3f} ps from its target, "
                                   f"past the {LOCK_USABLE_PS:g} ps in which the block is measured")


def unmeasured_figures(lock):
    """The lock's own figures, and a failing value in place of every figure of the block."""
    found = {name: NOT_MEASURED for name in (
        "lsb_ps", "dnl_lsb", "inl_max_lsb", "offset_lsb", "offset_ps", "offset_zero_ps", "offset_one_ps",
        "block_fast_ps", "block_slow_ps", "fast_stage_ps", "slow_stage_ps")}
    found.update({"inl_min_lsb": -NOT_MEASURED, "inl_in_window": 0, "dnl_in_window": 0,
                  "lock_fast_ps": lock["fast_residual_ps"], "lock_slow_ps": lock["slow_residual_ps"],
                  "vcf_v": lock["vcf_v"], "vcs_v": lock["vcs_v"]})
    return found


# Method A

def edges(crossings, offsets):
    """Code edges 0 to 15 (ps from the pins): the delay sums and each arbiter's offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape == ():
        offsets = np.full(STAGES, float(offsets))
    if offsets.shape != (STAGES,) or not np.all(np.isfinite(offsets)):
        raise TransferError(f"need {STAGES} finite arbiter offsets, got {offsets.tolist()}")
    return crossings.sums() + offsets


def figures(crossings, offsets, lock):
    """The transfer bench's figures from a block run, the arbiters' offsets by state and the lock."""
    for state in STATES:
        if state not in offsets or not math.isfinite(offsets[state]):
            raise TransferError(f"no finite arbiter offset from state {state}")
    mean = (offsets["zero"] + offsets["one"]) / 2
    try:
        curve = edge_model.transfer(edges(crossings, mean))
    except edge_model.InputError as error:
        raise TransferError(str(error)) from None
    found = {name: value for name, value in curve.figures().items()}
    found.update({
        "offset_lsb": mean / curve.lsb_ps,
        "offset_ps": mean,
        "offset_zero_ps": offsets["zero"],
        "offset_one_ps": offsets["one"],
        "lock_fast_ps": lock["fast_residual_ps"],
        "lock_slow_ps": lock["slow_residual_ps"],
        "vcf_v": lock["vcf_v"],
        "vcs_v": lock["vcs_v"],
        "block_fast_ps": crossings.block_error("fast"),
        "block_slow_ps": crossings.block_error("slow"),
    })
    for line in LINES:
        found[f"{line}_stage_ps"] = float(np.mean(crossings.stages(line)[1:]))
    return found, curve


# Edge files

def write_edges(path, sums, offsets):
    """Write method A's edges: the mean of both states, and each state alone."""
    rows = [EDGE_HEADER]
    mean = (offsets["zero"] + offsets["one"]) / 2
    for stage, value in enumerate(sums):
        rows.append(f"{stage:6d}  {value + mean:.4f}  {value + offsets['zero']:.4f}  {value + offsets['one']:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_edges(path):
    """Method A's edges of an edge file, {'mean', 'zero', 'one'}: 16 values each (ps)."""
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"the edge file {path} does not exist")
    columns = {"mean": [], "zero": [], "one": []}
    rows = [line for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    for count, line in enumerate(rows):
        match = EDGE_ROW.match(line)
        if not match:
            raise TransferError(f"{path}: '{line}' is no edge row")
        if int(match[1]) != count:
            raise TransferError(f"{path}: edge {match[1]} stands where edge {count} belongs")
        for name, text in zip(columns, match.groups()[1:]):
            try:
                value = float(text)
            except ValueError:
                raise TransferError(f"{path}: edge {count} has {name} {text!r}, which is no number") from None
            if not math.isfinite(value):
                raise TransferError(f"{path}: edge {count} has {name} {text!r}, which is not finite")
            columns[name].append(value)
    if len(rows) != STAGES:
        raise TransferError(f"{path} holds {len(rows)} edges, not {STAGES}")
    return {name: np.asarray(values) for name, values in columns.items()}


# Method B

def grid(centre_ps, step_ps=2.0, each_side=3):
    """Lead times (ps) in STEP_PS steps about CENTRE_PS, EACH_SIDE of them on either side, none on it."""
    return [centre_ps + (index + 0.5) * step_ps for index in range(-each_side, each_side)]


def swept_edge(points, bits):
    """The edge between the last lead that read 0 and the first that read 1 (ps), or None.

    None means the sweep holds no edge, or more than one.
    """
    if len(points) != len(bits) or len(points) < 2:
        raise TransferError(f"{len(points)} leads and {len(bits)} bits do not make a sweep")
    if any(bit not in (0, 1) for bit in bits):
        raise TransferError(f"bits must be 0 or 1, got {list(bits)}")
    order = sorted(range(len(points)), key=lambda index: points[index])
    leads = [points[index] for index in order]
    read = [bits[index] for index in order]
    if any(later == earlier for earlier, later in zip(leads, leads[1:])):
        raise TransferError(f"the sweep repeats a lead: {leads}")
    changes = [index for index in range(1, len(read)) if read[index] != read[index - 1]]
    if len(changes) != 1 or read[0] != 0:
        return None
    return (leads[changes[0] - 1] + leads[changes[0]]) / 2


def agreement(swept, derived):
    """The largest |swept - derived| over the edges, and the edge where it lies; a missing edge is infinite."""
    if set(swept) != set(derived) or not swept:
        raise TransferError(f"edges {sorted(swept)} were swept, and {sorted(derived)} derived")
    worst, where = -1.0, None
    for edge in sorted(swept):
        error = math.inf if swept[edge] is None else abs(swept[edge] - derived[edge])
        if error > worst:
            worst, where = error, edge
    return worst, where


def kick(quiet, flipped):
    """The largest change of a slow stage's delay (ps) between a run with no decision and one with all 16."""
    change = np.abs(flipped.stages("slow")[1:] - quiet.stages("slow")[1:])
    return float(np.max(change)), int(np.argmax(change)) + 1
