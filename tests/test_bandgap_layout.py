"""Bandgap cell layout against its intent."""

import json
import time
from collections import Counter
from dataclasses import replace

import pytest

from conftest import ROOT, log
from lilmatch import check
from lilmatch.blocks import bandgap as block
from lilmatch.cells import bandgap
from lilmatch.circuit import Bipolar, Mos, Resistor
from lilmatch.primitives import PrimitiveError
from lilmatch.rules.arrays import bodies

CASES = json.loads((ROOT / "tests" / "cases" / "bandgap_sizes.json").read_text())
METALS = ("met1", "met2", "met3", "met4")


def sizes_from(case):
    return replace(bandgap.Sizes(), **{key: tuple(value) if isinstance(value, list) else value
                                       for key, value in case.items()})


def build(out, sizes=None):
    began = time.monotonic()
    built = block.build(out / "devices", sizes)
    built.write(out)
    log(f"built in {time.monotonic() - began:.1f} s: {built.facts['tracks']} channel tracks")
    return built


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("bandgap")
    log("building the bandgap cell at its sizes")
    return out, build(out)


def drawn(gds, expect):
    """Devices drawn in the GDS by kind and size (um), dummies taken out by their expected boxes."""
    layout, top = check.read_gds(gds, expect["cell"])
    flat = check.Flat(layout, top)
    dummies = [device["box"] for device in expect["devices"] if "_dummy" in device["name"]]
    dummies += [box for array in expect["arrays"] for box in array["units"].get("dummy", [])]

    def dummy(x, y):
        return any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in dummies)

    found = Counter()
    for gate in flat.gates():
        if not dummy(gate.x, gate.y):
            found["pfet_01v8" if gate.nwell == "inside" else "nfet_01v8", round(gate.w, 3), round(gate.l, 3)] += 1
    for body in bodies(flat, "resistor"):
        if not dummy(body.x, body.y):
            found["res_xhigh_po", round(body.w, 3), round(body.l, 3)] += 1
    pnp = flat.region("diff") & flat.region("nwell") & flat.region("pnp_id")
    for polygon in pnp.merged().each():
        box = polygon.bbox()
        found["pnp_05v5", round(flat.um(box.width()), 3), round(flat.um(box.height()), 3)] += 1
    return found


def intended(circuit):
    """The intent's devices by kind and size (um)."""
    found = Counter()
    for device in circuit.flat():
        if isinstance(device, Mos):
            found[device.kind, round(device.w, 3), round(device.l, 3)] += device.nf
        elif isinstance(device, Resistor):
            found[device.kind, round(device.w, 3), round(device.l, 3)] += 1
        elif isinstance(device, Bipolar):
            side = float(device.emitter[1:].split("L")[0].replace("p", "."))
            found[device.kind, side, side] += 1
    return found


def test_rule_report_passes(built):
    out, cell = built
    report = check.check_cell(out / "gds" / "bandgap.gds", cell.expect, log)
    area = next(row for row in report.rows if row.rule == "cell.area")
    log(f"{len(report.rows)} rows, {len(report.failures)} FAIL; area {area.value} um2 ({area.note})")
    assert report.ok, report.text()


def test_five_ports_on_metal(built):
    out, cell = built
    layout, top = check.read_gds(out / "gds" / "bandgap.gds", "bandgap")
    flat = check.Flat(layout, top)
    labels = {}
    for layer in METALS:
        index = layout.find_layer(*check.LAYERS[f"{layer}_label"])
        for shape in ([] if index is None else top.shapes(index).each()):
            labels.setdefault(shape.text_string, []).append((layer, shape.text.trans.disp))
    log(f"labels in the top cell: {sorted(labels)}")
    assert sorted(labels) == sorted(bandgap.PORTS) == sorted(cell.expect["ports"])
    for name, found in labels.items():
        assert len(found) == 1, f"{name} is labelled {len(found)} times"
        layer, point = found[0]
        probe = check.db.Region(check.db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (flat.region(layer) & probe).is_empty(), f"{name} is not on {layer}"


def test_devices_match_the_intent(built):
    out, cell = built
    found, wanted = drawn(out / "gds" / "bandgap.gds", cell.expect), intended(bandgap.circuit())
    for key in sorted(set(found) | set(wanted)):
        log(f"{key}: drawn {found[key]}, intended {wanted[key]}")
    assert found == wanted


def test_changed_sizes_are_followed(tmp_path):
    sizes = sizes_from(CASES["changed"])
    log(f"rebuilding with {CASES['changed']}")
    cell = build(tmp_path, sizes)
    report = check.check_cell(tmp_path / "gds" / "bandgap.gds", cell.expect)
    assert report.ok, report.text()
    assert drawn(tmp_path / "gds" / "bandgap.gds", cell.expect) == intended(bandgap.circuit(sizes))


def test_count_that_cannot_be_centred_is_refused(tmp_path):
    log(f"rebuilding with {CASES['refused']}")
    with pytest.raises(PrimitiveError) as caught:
        block.build(tmp_path / "devices", sizes_from(CASES["refused"]))
    log(f"refused: {caught.value}")
    assert str(caught.value).startswith(CASES["refused_rule"] + ":")
