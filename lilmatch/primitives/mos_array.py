"""Two-device common-centroid MOS array."""

from lilmatch import kit as kitfacts
from lilmatch.primitives import PrimitiveError
from lilmatch.primitives.pair import PORTS, ROLES, WIDTHS, WIRES
from lilmatch.primitives.units import UnitArray, built, check_sizes, load_unit

SWAP = {"A": "B", "B": "A"}


def order(rows, units):
    """Rows of A and B units, dummies excluded, with both centroids on the array's centre."""
    for label, value, least in (("rows", rows, 2), ("units", units, 1)):
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise PrimitiveError(f"mos_array.{label}: {label} must be a whole number of at least {least}, "
                                 f"got {value!r}")
    if units % 2 and rows % 2:
        raise PrimitiveError(f"mos_array.centroid: {units} units of each device per row need an even "
                             f"number of rows for a common centroid, got rows={rows}")

    # Even rows start with A, odd rows are the same row with A and B exchanged
    if units % 2:
        first = ["A", "B"] * units
    else:
        first = ["A", "B", "B", "A"] * (units // 2)
    return [first if index % 2 == 0 else [SWAP[role] for role in first] for index in range(rows)]


def mos_array(kind="nfet_01v8", w=2.0, l=0.5, rows=2, units=1, nf=1, name=None, cache_dir="build/devices"):
    """Devices A and B in ROWS rows of UNITS units each per row, end dummies on every row."""
    check_sizes(kind, w, l, nf)
    grid = [["dummy"] + row + ["dummy"] for row in order(rows, units)]
    rail = kitfacts.DEVICES[kind].body
    name = name or f"mos_array_{kitfacts.DEVICES[kind].polarity}"
    unit = load_unit(kind, w, l, nf, cache_dir)
    array = UnitArray(name, unit, grid, ROLES, lower=["DA", "DB", "S"], upper=["GA", "GB"], rail=rail,
                      widths=WIDTHS, strapped=["DA", "DB", "S", "GA", "GB"])
    facts = array.build()
    return built(name, array, facts, kind, w, l, nf, ROLES, PORTS + (rail,), "quad", WIRES)


def _cell(name, kind, w, l, rows, units):
    def build(cache_dir="build/devices"):
        return mos_array(kind, w, l, rows, units, name=name, cache_dir=cache_dir)
    return name, build


CELLS = dict([
    _cell("mos_array_s", "nfet_01v8", 2.0, 0.5, 2, 1),
    _cell("mos_array_l", "pfet_01v8", 4.0, 1.0, 2, 2),
])
