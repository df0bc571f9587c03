"""Hand solution of the bandgap core."""

import math
import re
from dataclasses import dataclass

from lilmatch import kit as kitfacts
from lilmatch.cells import bandgap

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TEMPERATURE = 27.0
VBE_ASSUMED = 0.65

# res_xhigh_po body and heads, from the kit's continuous/models_resistors.spice at tt
SHEET = 2000.0
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
HEAD = 188.2
HEAD_WIDTH = 1.41
NARROW_WIDTH = 0.69
NARROW_LOSS = 0.0672

# Allow 3 % on the two PTAT figures and 5 % on VREF. The kit's pnp has a reverse Early voltage of
# 4.3 V and a beta near 14, which the ideal diode law leaves out, and at tt they put the simulated
# DVBE 1.2 % above the hand figure. VREF also carries the mirror's error between VREF and NA.
TOLERANCES = {"dvbe": 0.03, "ptat": 0.03, "vref": 0.05}
FIGURES = tuple(TOLERANCES)

UNITS = {"dvbe": ("mV", 1e3), "ptat": ("uA", 1e6), "vref": ("V", 1.0)}

ITERATIONS = 100
SETTLED = 1e-12

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BandgapHandError(ValueError):
    """A size, figure or run log that the hand solution cannot use; the message names it."""


@dataclass(frozen=True)
class Core:
    """Hand figures of the core (V, A and ohm)."""

    vbe: float
    dvbe: float
    ptat: float
    branch: float
    vref: float
    strip: float
    iterations: int

    def figures(self):
        return {"dvbe": self.dvbe, "ptat": self.ptat, "vref": self.vref}


@dataclass(frozen=True)
class Comparison:
    """Relative differences of simulated over hand figures, each against its tolerance."""

    differences: dict
    tolerances: dict
    worst: str
    passed: bool


def positive(name, value):
    """VALUE as a float, or BandgapHandError unless it is a finite number above 0."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BandgapHandError(f"{name} must be a number, not {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise BandgapHandError(f"{name} must be a positive number, not {value}")
    return float(value)


def thermal_voltage(temperature=TEMPERATURE):
    """kT/q (V) at TEMPERATURE in degrees C."""
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
        raise BandgapHandError(f"the temperature must be a number, not {temperature!r}")
    return BOLTZMANN * positive("the absolute temperature", temperature + KELVIN) / CHARGE


def strip_resistance(width, length):
    """One res_xhigh_po strip (ohm) of WIDTH and LENGTH (um), body and both heads, at tt.

    The body's tc1 (-2.47e-3 from a tnom of 25 C) is left out, because ngspice drops the model's
    coefficients on the body, whose value holds v(t1,t2). In ngspice a 0p69 x 8 um strip reads
    25.234 kOhm at 27 C and 25.221 kOhm at 85 C.
    """
    width = positive("the strip width", width)
    length = positive("the strip length", length)
    narrow = NARROW_LOSS * max(NARROW_WIDTH - width, 0.0)
    body_width = positive("the strip's effective width", width - WIDTH_LOSS - narrow)
    body_length = positive("the strip's effective length", length - LENGTH_LOSS)
    return SHEET * body_length / body_width + 2 * HEAD / (body_width + HEAD_WIDTH)


def design_strip(sizes):
    kind = kitfacts.RESISTORS["res_xhigh_po"]
    if sizes.res_variant not in kind.widths:
        raise BandgapHandError(f"res_xhigh_po has no width variant '{sizes.res_variant}'")
    return strip_resistance(kind.widths[sizes.res_variant], sizes.res_length)


def emitter_ratio(sizes):
    """Emitters on E8 over emitters on X, counted in the cell's intent."""
    try:
        devices = bandgap.circuit(sizes).devices
    except kitfacts.KitError as error:
        raise BandgapHandError(f"the sizes give no bandgap cell: {error}") from error
    counts = [sum(1 for device in devices if getattr(device, "role", "") == role) for role in ("unit", "eight")]
    if min(counts) < 1:
        raise BandgapHandError(f"the cell holds {counts[0]} unit and {counts[1]} eight-unit emitters")
    return counts[1] / counts[0]


def solve(vbe=VBE_ASSUMED, sizes=None, temperature=TEMPERATURE, strip=None):
    """Hand figures of the core from Q1's V_BE (V(X)), the sizes, the temperature and one strip (ohm)."""
    sizes = sizes or bandgap.Sizes()
    vbe = positive("V_BE", vbe)
    thermal = thermal_voltage(temperature)
    strip = design_strip(sizes) if strip is None else positive("the strip resistance", strip)
    for name in ("core_units", "ref_units", "ptat_units", "vbe_units", "vbe_units_b", "ref_units_r"):
        positive(name, getattr(sizes, name))
    r1 = sizes.ptat_units * strip
    r3a = sizes.vbe_units * strip
    r3b = sizes.vbe_units_b * strip
    r4 = sizes.ref_units_r * strip
    ratio = emitter_ratio(sizes)

    # Iterate DVBE = V_T ln(N I_Q1 / I_Q8), with I_Q8 = DVBE / R1 and X = Y
    dvbe = thermal * math.log(ratio)
    for iteration in range(1, ITERATIONS + 1):
        ptat = dvbe / r1
        unit = ptat + vbe / r3b - vbe / r3a
        if unit <= 0:
            raise BandgapHandError(f"Q1 would carry {unit:.3g} A: R3A {r3a:.4g} and R3B {r3b:.4g} ohm "
                                   f"leave the core no operating point at V_BE {vbe} V")
        following = thermal * math.log(ratio * unit / ptat)
        if following <= 0:
            raise BandgapHandError(f"DVBE would fall to {following:.3g} V")
        settled = abs(following - dvbe) < SETTLED
        dvbe = following
        if settled:
            break
    else:
        raise BandgapHandError(f"DVBE did not settle within {ITERATIONS} steps")

    # Scale the branch current into R4 by the mirror
    ptat = dvbe / r1
    branch = ptat + vbe / r3b
    vref = r4 * branch * sizes.ref_units / sizes.core_units
    return Core(vbe, dvbe, ptat, branch, vref, strip, iteration)


def figures(values, names=FIGURES):
    """The figures NAMES of a mapping, each checked to be a positive number."""
    if not hasattr(values, "keys"):
        raise BandgapHandError(f"figures must be a mapping of {', '.join(names)}, not {values!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise BandgapHandError(f"no figure {', '.join(missing)}")
    return {name: positive(name, values[name]) for name in names}


def compare(simulated, hand, tolerances=None):
    """Simulated figures against hand ones; passes only if every difference is inside its tolerance."""
    tolerances = figures(tolerances or TOLERANCES)
    if isinstance(hand, Core):
        hand = hand.figures()
    simulated = figures(simulated, tuple(tolerances))
    hand = figures(hand, tuple(tolerances))

    differences = {name: simulated[name] / hand[name] - 1 for name in tolerances}
    worst = max(differences, key=lambda name: abs(differences[name]) / tolerances[name])
    passed = all(abs(differences[name]) <= tolerances[name] for name in differences)
    return Comparison(differences, tolerances, worst, passed)


def read_figures(text, names=FIGURES):
    """Each of NAMES printed exactly once as 'name = number' in a run log."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text or "")
        if len(values) != 1:
            raise BandgapHandError(f"{name} is printed {len(values)} times")
        if not NUMBER.fullmatch(values[0]):
            raise BandgapHandError(f"{name} = {values[0]} is not a number")
        found[name] = float(values[0])
    return found


def table(comparison, simulated, hand):
    """Lines of hand against simulated figures, for a log."""
    if isinstance(hand, Core):
        hand = hand.figures()
    lines = []
    for name, difference in comparison.differences.items():
        unit, scale = UNITS.get(name, ("", 1.0))
        tolerance = comparison.tolerances[name]
        state = "inside" if abs(difference) <= tolerance else "outside"
        lines.append(f"{name:5s} hand {hand[name] * scale:9.4f} {unit:2s}  simulated {simulated[name] * scale:9.4f} "
                     f"{unit:2s}  {difference * 100:+6.2f} %, {state} {tolerance * 100:g} %")
    return lines

