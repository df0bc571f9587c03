"""Multi-device common-centroid resistor array."""

import pytest

from conftest import log
from lilmatch import check
from lilmatch.primitives import PrimitiveError, centroid

CELLS = {
    "res_array_s": ({"A": 4, "B": 4, "C": 1}, [], "sky130_fd_pr__res_xhigh_po_0p35", "l=4"),
    "res_array_l": ({"A": 4, "B": 4, "C": 2, "D": 6, "E": 6}, ["E2"], "sky130_fd_pr__res_xhigh_po_0p69", "l=8"),
}


def centroids(grid):
    """Each device's mean (row, column) against the grid's centre."""
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    places = {}
    for row, line in enumerate(grid):
        for column, device in enumerate(line):
            places.setdefault(device, []).append((row, column))
    return centre, {device: (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))
                    for device, cells in places.items()}


# Order

@pytest.mark.parametrize("devices, rows", [
    ({"A": 4, "B": 5}, 3),
    ({"A": 2, "B": 20}, 2),
    ({"A": 20, "B": 2}, 2),
    ({"RLA": 4, "RLB": 4, "R1_": 2, "R3A": 20, "R3B": 20, "R4_": 20}, 2),
])
def test_every_device_on_the_centre(devices, rows):
    grid = centroid.array_order(devices, rows)
    centre, means = centroids(grid)
    log(f"{devices} in {rows} rows: {len(grid[0])} columns, centroids {means}")
    assert all(len(line) == len(grid[0]) for line in grid)
    for device, units in devices.items():
        assert sum(line.count(device) for line in grid) == units
        assert means[device] == pytest.approx(centre)


def test_partners_take_mirror_slots():
    grid = centroid.array_order({"L": 1, "O": 1, "F": 3, "S": 2}, 1, partners={"L": "O"})
    log(f"one row: {grid[0]}")
    row = grid[0]
    assert row[len(row) - 1 - row.index("L")] == "O"
    centre, means = centroids(grid)
    assert means["F"] == means["S"] == pytest.approx(centre)


@pytest.mark.parametrize("devices, rows, rule", [
    ({"A": 3, "B": 5}, 3, "array.centroid"),
    ({"A": 4, "B": 5}, 2, "array.centroid"),
    ({"A": 1, "B": 1, "C": 2}, 1, "array.centroid"),
    (["A", "B"], 2, "array.devices"),
    ({"A": 4}, 2, "array.devices"),
    ({"A": 4, "dummy": 4}, 2, "array.devices"),
    ({"A": 4, "B": "4"}, 2, "array.units"),
    ({"A": 4, "B": 0}, 2, "array.units"),
    ({"A": 4, "B": True}, 2, "array.units"),
    ({"A": 4, "B": 4}, 0, "array.rows"),
    ({"A": 4, "B": 4}, 2.0, "array.rows"),
])
def test_order_refuses(devices, rows, rule):
    with pytest.raises(PrimitiveError) as caught:
        centroid.array_order(devices, rows)
    log(f"refused: {caught.value}")
    assert str(caught.value).startswith(rule + ":")


def test_middle_devices_sit_next_to_the_centre():
    grid = centroid.array_order({"F": 17, "S": 16, "A": 2, "B": 2, "L": 1, "O": 1}, 3, partners={"L": "O"},
                                middle=("L", "A", "B"))
    log(f"middle row: {grid[1]}")
    centre = len(grid[1]) // 2
    assert grid[1][centre - 3:centre + 4] == ["B", "A", "L", "F", "O", "A", "B"]


def test_middle_must_name_devices():
    with pytest.raises(PrimitiveError, match="array.middle"):
        centroid.array_order({"A": 2, "B": 2}, 1, middle=("C",))


def test_partners_need_equal_counts():
    with pytest.raises(PrimitiveError, match="array.partners"):
        centroid.array_order({"A": 1, "B": 2, "C": 1}, 1, partners={"A": "B"})


def test_tied_end_must_exist(tmp_path):
    with pytest.raises(PrimitiveError, match="res_array.tied"):
        centroid.res_array("0p69", 8.0, {"A": 2, "B": 2}, 1, tied=("C2",), cache_dir=tmp_path)


# Built cells

@pytest.fixture(scope="module")
def built(tmp_path_factory, device_cache):
    out = tmp_path_factory.mktemp("res_array")
    cells = {}
    for name in CELLS:
        log(f"building {name}")
        cells[name] = centroid.CELLS[name](device_cache)
        cells[name].write(out)
    return out, cells


@pytest.mark.parametrize("name", list(CELLS))
def test_built_cell(built, name):
    out, cells = built
    devices, tied, model, length = CELLS[name]
    text = (out / "spice" / f"{name}.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    dummies = sum(line.count("dummy") for line in cells[name].facts["slots"])
    log(f"{name}: {len(lines)} strips, {dummies} dummies, {cells[name].facts['risers']} risers")
    assert len(lines) == sum(devices.values()) + dummies
    assert all(line[4] == model and line[5] == length for line in lines)
    ports = [f"{device}{end}" for device in devices for end in "12" if f"{device}{end}" not in tied] + ["VSS"]
    assert f".subckt {name} {' '.join(ports)}\n" in text
    for device, units in devices.items():
        chain = [line for line in lines if line[0].startswith(f"XR{device}_")]
        assert len(chain) == units
        assert chain[0][1] == ("VSS" if f"{device}1" in tied else f"{device}1")
        assert chain[-1][2] == ("VSS" if f"{device}2" in tied else f"{device}2")
    report = check.check_cell(out / "gds" / f"{name}.gds", cells[name].expect, log)
    assert report.ok, report.text()
