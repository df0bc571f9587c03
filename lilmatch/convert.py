"""Fine-stage codes from ngspice output."""

import math
import re

STAGES = 16

BIT = re.compile(r"^bit dt=(\S+) q(\d+) =[ \t]*(.*?)\s*$", re.M)
CODE = re.compile(r"^code dt=(\S+) =[ \t]*(.*?)\s*$", re.M)


class ConvertError(ValueError):
    """An ngspice output that does not hold one whole conversion."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ConvertError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ConvertError(f"{what} is not finite: {text!r}")
    return value


def read_bits(text, dt_lsb, vdd):
    """Return Q[0] to Q[15] of the run at DT_LSB, each 1 above VDD / 2."""
    levels = {}
    for dt, index, value in BIT.findall(text):
        if number(dt, "dT") != dt_lsb:
            raise ConvertError(f"a bit of dT {dt} LSB is in the run of dT {dt_lsb} LSB")
        k = int(index)
        if k >= STAGES or k in levels:
            raise ConvertError(f"Q[{k}] is unknown or printed twice at dT {dt_lsb} LSB")
        levels[k] = number(value, f"Q[{k}] at dT {dt_lsb} LSB")

    # Ask for every bit, so that a lost line never reads as a zero
    missing = [k for k in range(STAGES) if k not in levels]
    if missing:
        raise ConvertError(f"no level for Q{missing} at dT {dt_lsb} LSB")
    return [int(levels[k] > vdd / 2) for k in range(STAGES)]


def read_code(text, dt_lsb, vdd):
    """Return the code and the bits of one run, checked against the code line the deck printed."""
    if not text or not text.strip():
        raise ConvertError(f"the run at dT {dt_lsb} LSB printed nothing")
    bits = read_bits(text, dt_lsb, vdd)

    # Compare with the deck's own count
    printed = [value for dt, value in CODE.findall(text) if number(dt, "dT") == dt_lsb]
    if len(printed) != 1:
        raise ConvertError(f"{len(printed)} code lines at dT {dt_lsb} LSB, where one is expected")
    code = number(printed[0], f"the code at dT {dt_lsb} LSB")
    if code != sum(bits):
        raise ConvertError(f"the deck printed code {printed[0]} at dT {dt_lsb} LSB, but Q holds {sum(bits)} ones")
    return sum(bits), bits


def read_codes(outputs, points, vdd):
    """Return the code and bits at every dT of POINTS from OUTPUTS, the output of each run by dT."""
    missing = [point for point in points if outputs.get(point) is None]
    if missing:
        raise ConvertError(f"no run at dT {missing} LSB")
    return {point: read_code(outputs[point], point, vdd) for point in points}


# Lock of the block's own lines
LOCK = re.compile(r"^lock result ([a-z_]+) = *(.*?)\s*$", re.M)
LOCK_FIGURES = ("vcf_v", "vcs_v", "fast_residual_ps", "slow_residual_ps", "steps")


def read_lock(text):
    """Return the lock search's last figures {name: value} from its printed result lines."""
    found = {}
    for name, value in LOCK.findall(text or ""):
        if name in found:
            raise ConvertError(f"the lock printed {name} twice")
        found[name] = number(value, f"the lock's {name}")
    missing = [name for name in LOCK_FIGURES if name not in found]
    if missing:
        raise ConvertError(f"the lock printed no {', '.join(missing)}")
    return found


def check_lock(figures, tolerance_ps):
    """Raise unless both lines' residuals lie within TOLERANCE_PS of their targets."""
    for line in ("fast", "slow"):
        residual = figures[f"{line}_residual_ps"]
        if abs(residual) > tolerance_ps:
            raise ConvertError(f"the {line} line ends {residual:.3f} ps from its target after "
                               f"{figures['steps']:.0f} lock steps, past the {tolerance_ps} ps tolerance")
