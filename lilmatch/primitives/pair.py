"""Interdigitated and ABBA pairs."""

from lilmatch import kit as kitfacts
from lilmatch.primitives import PrimitiveError
from lilmatch.primitives.units import Terminals, UnitArray, built, check_sizes, load_unit

STYLES = ("abba", "interdigitated")
PORTS = ("DA", "DB", "GA", "GB", "S")
ROLES = {"A": Terminals("DA", "GA", "S"), "B": Terminals("DB", "GB", "S")}
WIRES = (("drains", ("DA", "DB")), ("gates", ("GA", "GB")))
WIDTHS = {"S": 0.6}


def order(units, style):
    """Unit order of one row, dummies excluded, common centroid for both devices."""
    if style not in STYLES:
        raise PrimitiveError(f"pair.style: unknown style {style!r} (known: {', '.join(STYLES)})")
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
        raise PrimitiveError(f"pair.units: units per device must be an even number of at least 2 for a "
                             f"common centroid in one row, got {units!r}")
    if style == "abba":
        return ["A", "B", "B", "A"] * (units // 2)

    # Alternate A and B over one half, then mirror that half about the centre
    half = ["A" if index % 2 == 0 else "B" for index in range(units)]
    return half + half[::-1]


def pair(kind="nfet_01v8", w=2.0, l=0.5, nf=1, units=2, style="abba", name=None, cache_dir="build/devices"):
    """Two matched devices A and B in one row between end dummies, inside the body's guard ring."""
    check_sizes(kind, w, l, nf)
    row = ["dummy"] + order(units, style) + ["dummy"]
    rail = kitfacts.DEVICES[kind].body
    name = name or f"pair_{kitfacts.DEVICES[kind].polarity}_{style}"
    unit = load_unit(kind, w, l, nf, cache_dir)
    array = UnitArray(name, unit, [row], ROLES, lower=["DA", "DB", "S"], upper=["GA", "GB"], rail=rail,
                      widths=WIDTHS)
    facts = array.build()
    return built(name, array, facts, kind, w, l, nf, ROLES, PORTS + (rail,), "pair", WIRES)


def _cell(name, kind, w, l, nf, units, style):
    def build(cache_dir="build/devices"):
        return pair(kind, w, l, nf, units, style, name=name, cache_dir=cache_dir)
    return name, build


CELLS = dict([
    _cell("pair_n_abba", "nfet_01v8", 2.0, 0.5, 1, 2, "abba"),
    _cell("pair_n_inter", "nfet_01v8", 4.0, 1.0, 1, 4, "interdigitated"),
    _cell("pair_p_abba", "pfet_01v8", 4.0, 1.0, 1, 2, "abba"),
    _cell("pair_p_inter", "pfet_01v8", 2.0, 0.5, 2, 4, "interdigitated"),
])
