"""Ratioed current mirror with end dummies."""

from lilmatch import kit as kitfacts
from lilmatch.primitives import PrimitiveError
from lilmatch.primitives.units import Terminals, UnitArray, built, check_sizes, load_unit

PORTS = ("IN", "OUT")
WIDTHS = {"IN": 0.5, "OUT": 0.5}
RAIL_WIDTH = 1.0


def roles(rail):
    return {"IN": Terminals("IN", "IN", rail, diode=True), "OUT": Terminals("OUT", "IN", rail)}


def order(ratio):
    """One row of input and output units, each device centred on the row's middle."""
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or any(not isinstance(n, int) or isinstance(n, bool) or n < 1 for n in ratio)):
        raise PrimitiveError(f"mirror.ratio: ratio must be two unit counts of at least 1 "
                             f"(input, output), got {ratio!r}")
    inputs, outputs = ratio
    if inputs % 2 and outputs % 2:
        raise PrimitiveError(f"mirror.centroid: ratio {inputs}:{outputs} cannot be placed in common "
                             f"centroid in one row, because both unit counts are odd and only one "
                             f"device can take the middle unit")

    # Spread each side's units evenly, then mirror that side about the middle
    side_in, side_out = inputs // 2, outputs // 2
    side, placed_in = [], 0
    for index in range(side_in + side_out):
        if placed_in < side_in and (placed_in + 0.5) * (side_in + side_out) <= (index + 1) * side_in:
            side.append("IN")
            placed_in += 1
        else:
            side.append("OUT")
    middle = ["IN"] if inputs % 2 else ["OUT"] if outputs % 2 else []
    return side[::-1] + middle + side


def mirror(kind="nfet_01v8", w=2.0, l=0.5, ratio=(17, 16), nf=1, name=None, cache_dir="build/devices"):
    """A diode-connected input and an output of RATIO units (input, output) between end dummies."""
    check_sizes(kind, w, l, nf)
    row = ["dummy"] + order(ratio) + ["dummy"]
    rail = kitfacts.DEVICES[kind].body
    name = name or f"mirror_{kitfacts.DEVICES[kind].polarity}_{ratio[0]}_{ratio[1]}"
    unit = load_unit(kind, w, l, nf, cache_dir)
    terms = roles(rail)
    array = UnitArray(name, unit, [row], terms, lower=["IN", "OUT"], upper=["IN"], rail=rail,
                      widths={**WIDTHS, rail: RAIL_WIDTH})
    facts = array.build()
    return built(name, array, facts, kind, w, l, nf, terms, PORTS + (rail,), "mirror")


def _cell(name, kind, w, l, ratio):
    def build(cache_dir="build/devices"):
        return mirror(kind, w, l, ratio, name=name, cache_dir=cache_dir)
    return name, build


CELLS = dict([
    _cell("mirror_n_17_16", "nfet_01v8", 2.0, 0.5, (17, 16)),
    _cell("mirror_p_1_4", "pfet_01v8", 4.0, 1.0, (1, 4)),
])
