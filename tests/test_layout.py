"""Row placement and channel routing."""

import klayout.db as db
import pytest

from conftest import log
from lilmatch.cells import tap_buffer
from lilmatch.layout import LayoutError, RowBuilder, Terminal


def builder(n_row, p_row, cache):
    return RowBuilder("tap_buffer", tap_buffer.circuit(), n_row, p_row, cache)


def test_floorplan_must_place_every_device_once(device_cache):
    with pytest.raises(LayoutError, match="missing"):
        builder(["MN1"], ["MP1", "MP2"], device_cache)
    with pytest.raises(LayoutError, match="once"):
        builder(["MN1", "MN2", "MN2"], ["MP1", "MP2"], device_cache)


def test_floorplan_rows_keep_their_polarity(device_cache):
    with pytest.raises(LayoutError, match="not an n device"):
        builder(["MN1", "MP2"], ["MP1", "MN2"], device_cache)


def test_floorplan_unknown_device(device_cache):
    with pytest.raises(LayoutError, match="unknown devices"):
        builder(["MN1", "MN2", "MN9"], ["MP1", "MP2"], device_cache)


def test_tracks_put_up_stubs_below_down_stubs(device_cache):
    route = builder(["MN1", "MN2"], ["MP1", "MP2"], device_cache)
    up = [Terminal("A", 0.0, 0.0, "n"), Terminal("B", 5.0, 0.0, "n")]
    down = [Terminal("B", 0.1, 9.0, "p"), Terminal("A", 9.0, 9.0, "p")]
    order = route._track_order(up, down)
    log(f"track order bottom to top: {order}")
    assert order.index("A") < order.index("B")

    # Swap the columns: now B must sit below A
    up = [Terminal("B", 0.0, 0.0, "n"), Terminal("A", 5.0, 0.0, "n")]
    down = [Terminal("A", 0.1, 9.0, "p"), Terminal("B", 9.0, 9.0, "p")]
    order = route._track_order(up, down)
    assert order.index("B") < order.index("A")


def test_tracks_refuse_a_cycle(device_cache):
    route = builder(["MN1", "MN2"], ["MP1", "MP2"], device_cache)
    up = [Terminal("A", 0.0, 0.0, "n"), Terminal("B", 5.0, 0.0, "n")]
    down = [Terminal("B", 0.1, 9.0, "p"), Terminal("A", 5.1, 9.0, "p")]
    assert route._track_order(up, down) is None


def test_columns_apart_need_no_order(device_cache):
    route = builder(["MN1", "MN2"], ["MP1", "MP2"], device_cache)
    up = [Terminal("A", 0.0, 0.0, "n")]
    down = [Terminal("B", 0.41, 9.0, "p")]
    assert sorted(route._track_order(up, down)) == ["A", "B"]
    down = [Terminal("B", 0.39, 9.0, "p")]
    assert route._track_order(up, down) == ["A", "B"]


def test_built_cell_labels_every_port(device_cache):
    built = builder(["MN1", "MN2"], ["MP1", "MP2"], device_cache).build()
    log(f"ports {built.ports}")
    assert set(built.ports) == {"IN", "OUT", "VDD", "VSS"}
    assert built.ports["VSS"][1] == 0.0 and built.ports["VDD"][1] > built.tracks["IN"]


def track_shapes(route, terms, tracks):
    """Draw only the tracks of TERMS and return the via1 boxes and merged met2 pieces."""
    route._draw_tracks(terms, tracks, left=-5.0, right=30.0, p_rail=20.0)
    layout, top = route.layout, route.top
    vias = [shape.box for shape in top.shapes(route.layers["via1"]).each()]
    metal = db.Region(top.shapes(route.layers["met2"])).merged()
    return vias, metal


@pytest.mark.parametrize("gap, vias, pieces", [(0.06, 1, 1), (0.31, 1, 1), (0.33, 2, 1), (0.39, 2, 1), (0.41, 2, 0)])
def test_close_stubs_of_one_net_share_a_via_and_a_bridge(device_cache, gap, vias, pieces):
    route = builder(["MN1", "MN2"], ["MP1", "MP2"], device_cache)
    terms = [Terminal("A", 1.0, 0.0, "n"), Terminal("A", 1.0 + gap, 9.0, "p")]
    found, metal = track_shapes(route, terms, {"A": 5.0})
    log(f"stubs {gap} um apart: {len(found)} vias, {metal.count()} met2 bridges")
    assert len(found) == vias
    assert metal.count() == pieces


def test_rail_straps_never_meet(device_cache):
    # Put VDD's track below VSS's, where straps at one x would cross
    route = builder(["MN1", "MN2"], ["MP1", "MP2"], device_cache)
    terms = [Terminal("VSS", 2.0, 0.0, "n"), Terminal("VDD", 3.0, 9.0, "p")]
    route._draw_tracks(terms, {"VDD": 4.0, "VSS": 6.0}, left=-5.0, right=30.0, p_rail=12.0)
    metal = db.Region(route.top.shapes(route.layers["met2"])).merged()
    pieces = [piece.bbox() for piece in metal.each()]
    log(f"straps: {[(box.left / 1000, box.bottom / 1000, box.top / 1000) for box in pieces]}")
    assert len(pieces) == 2
    low = next(box for box in pieces if box.bottom < 100)
    high = next(box for box in pieces if box.top > 11900)
    assert low.right < high.left
