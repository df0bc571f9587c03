"""Kit facts and Magic device generation."""

import klayout.db as db
import pytest

from conftest import log
from lilmatch import kit
from lilmatch.layout import analyse
from lilmatch.magicgen import DeviceSpec, generate, tcl_for

SIZES = [DeviceSpec("nfet_01v8", 1.0, 0.15), DeviceSpec("pfet_01v8", 4.0, 0.5, nf=2, gate="bottom", rail="top")]


def test_tcl_writer_two_sizes(tmp_path):
    log("writing Tcl for two devices")
    text = tcl_for(SIZES, out_dir=tmp_path)
    assert "magic::gencell sky130::sky130_fd_pr__nfet_01v8 xdev w 1.0 l 0.15 nf 1" in text
    assert "magic::gencell sky130::sky130_fd_pr__pfet_01v8 xdev w 4.0 l 0.5 nf 2" in text
    assert "topc 1 botc 0 viagb 100 viagt 0" in text
    assert "topc 0 botc 1 viagb 0 viagt 100" in text
    assert text.count("gds write") == 2
    assert text.rstrip().endswith("quit -noprompt")


def test_cell_names_differ_by_size():
    names = {spec.cell_name for spec in SIZES}
    assert names == {"nfet_01v8_w1_l0p15_nf1_gtb", "pfet_01v8_w4_l0p5_nf2_gbt"}


def test_generation_two_sizes(device_cache):
    log("running magic for two devices")
    paths = generate(SIZES, device_cache)
    for spec in SIZES:
        layout = db.Layout()
        layout.read(str(paths[spec]))
        gates = (db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(66, 20)))
                 & db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(65, 20))))
        boxes = [polygon.bbox() for polygon in gates.each()]
        log(f"{spec.cell_name}: {len(boxes)} gates")
        assert len(boxes) == spec.nf
        for box in boxes:
            assert box.width() * layout.dbu == pytest.approx(spec.l, abs=1e-6)
            assert box.height() * layout.dbu == pytest.approx(spec.w, abs=1e-6)
        geometry = analyse(paths[spec])
        assert len(geometry.stripes) == spec.nf + 1
        assert len(geometry.gate_pads) == spec.nf


def test_generation_reuses_cache(device_cache):
    first = generate(SIZES[:1], device_cache)
    stamp = first[SIZES[0]].stat().st_mtime_ns
    again = generate(SIZES[:1], device_cache)
    assert again[SIZES[0]].stat().st_mtime_ns == stamp


@pytest.mark.parametrize("w, l, nf, rule", [
    (0.41, 0.15, 1, "w.min"),
    (0.42, 0.149, 1, "grid"),
    (0.42, 0.145, 1, "l.min"),
    (1.0, 0.153, 1, "grid"),
    (1.0, 0.15, 0, "nf.min"),
    (1.0, 0.15, -1, "nf.min"),
])
def test_illegal_sizes_name_the_rule(w, l, nf, rule, device_cache):
    log(f"w={w} l={l} nf={nf} must fail on {rule}")
    with pytest.raises(kit.KitError, match=rule):
        generate([DeviceSpec("nfet_01v8", w, l, nf)], device_cache)


def test_smallest_legal_size_passes():
    assert kit.check_mos("nfet_01v8", 0.42, 0.15, 1).polarity == "n"


def test_unknown_device_and_kit():
    with pytest.raises(kit.KitError, match="device"):
        kit.check_mos("nfet_99v9", 1.0, 0.15, 1)
    with pytest.raises(kit.KitError, match="unknown process kit 'nokit'"):
        kit.load_kit("nokit")


def test_missing_kit_install(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.load_kit("sky130A")


def test_grid():
    assert kit.on_grid(0.15) and kit.on_grid(4.0) and not kit.on_grid(0.151)
    assert kit.snap(0.1512) == 0.15
