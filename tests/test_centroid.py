"""Common-centroid pnp and resistor arrays."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, extract, log
from lilmatch import check, kit, netlist
from lilmatch.bandgap_hand import thermal_voltage
from lilmatch.circuit import Circuit
from lilmatch.magicgen import BipolarSpec, ResistorSpec, generate, tcl_for
from lilmatch.primitives import PrimitiveError, centroid

CASES = ROOT / "tests" / "cases"
CELLS = {
    "pnp_array_s": ("sky130_fd_pr__pnp_05v5_W0p68L0p68", 9, ["E1", "E8", "VSS"]),
    "pnp_array_l": ("sky130_fd_pr__pnp_05v5_W3p40L3p40", 9, ["E1", "E8", "VSS"]),
    "res_pair_s": ("sky130_fd_pr__res_xhigh_po_0p35", 10, ["A1", "A2", "B1", "B2", "VSS"]),
    "res_pair_l": ("sky130_fd_pr__res_xhigh_po_0p69", 10, ["A1", "A2", "B1", "B2", "VSS"]),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every cell of the module, built once into one folder."""
    out = tmp_path_factory.mktemp("centroid")
    cells = {}
    for name, builder in centroid.CELLS.items():
        log(f"building {name}")
        cells[name] = builder(out / "devices")
        cells[name].write(out)
    return out, cells


# Generation

def test_tcl_writer_bipolar_and_resistor(tmp_path):
    log("writing Tcl for a pnp and a resistor strip")
    text = tcl_for([BipolarSpec("pnp_05v5", "W3p40L3p40"), ResistorSpec("res_xhigh_po", "0p69", 8.0)], tmp_path)
    assert "magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdev nx 1 ny 1" in text
    assert "magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xdev w 0.69 l 8.0 nx 1 m 1 guard 0" in text
    assert text.count("gds write") == 2


@pytest.mark.parametrize("spec, layers, size", [
    (BipolarSpec("pnp_05v5", "W0p68L0p68"), ("diff", "nwell"), (0.68, 0.68)),
    (BipolarSpec("pnp_05v5", "W3p40L3p40"), ("diff", "nwell"), (3.4, 3.4)),
    (ResistorSpec("res_xhigh_po", "0p35", 4.0), ("poly", "poly_res"), (0.35, 4.0)),
    (ResistorSpec("res_xhigh_po", "0p69", 8.0), ("poly", "poly_res"), (0.69, 8.0)),
], ids=lambda value: value.cell_name if hasattr(value, "cell_name") else None)
def test_generated_body_sizes(device_cache, spec, layers, size):
    path = generate([spec], device_cache)[spec]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions = [db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[name]))) for name in layers]
    bodies = [polygon.bbox() for polygon in (regions[0] & regions[1]).merged().each()]
    log(f"{spec.cell_name}: {len(bodies)} body, "
        f"{[(b.width() * layout.dbu, b.height() * layout.dbu) for b in bodies]} um")
    assert len(bodies) == 1
    assert bodies[0].width() * layout.dbu == pytest.approx(size[0], abs=1e-6)
    assert bodies[0].height() * layout.dbu == pytest.approx(size[1], abs=1e-6)


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_views(built, name):
    out, cells = built
    model, count, ports = CELLS[name]
    text = (out / "spice" / f"{name}.spice").read_text()
    log(f"{name}: checking netlist and rule report")
    assert f".subckt {name} {' '.join(ports)}\n" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == count
    assert all(line.split()[4] == model for line in lines)
    if name.startswith("pnp"):
        assert sum(line.split()[1:4] == ["VSS", "VSS", "E8"] for line in lines) == 8
        assert sum(line.split()[1:4] == ["VSS", "VSS", "E1"] for line in lines) == 1
    else:
        assert all(line.endswith(" l=4" if name.endswith("_s") else " l=8") for line in lines)
        assert sum(line.split()[1:4] == ["VSS", "VSS", "VSS"] for line in lines) == 2
    report = check.check_cell(out / "gds" / f"{name}.gds", cells[name].expect, log)
    report.write(out / "reports" / f"{name}.rules.txt")
    assert (out / "reports" / f"{name}.rules.txt").read_text().rstrip().endswith("RESULT PASS"), report.text()


def test_device_lines():
    circuit = Circuit("chain", ["A1", "A2", "VSS"])
    circuit.add_resistor("R1", "res_xhigh_po", "0p35", "A1", "mid", "VSS", 4.0)
    circuit.add_resistor("R2", "res_xhigh_po", "0p35", "mid", "A2", "VSS", 4.0)
    circuit.add_bipolar("Q1", "pnp_05v5", "W0p68L0p68", "VSS", "VSS", "A1")
    text = netlist.write(circuit)
    assert "XR1 A1 mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=4\n" in text
    assert "XQ1 VSS VSS A1 sky130_fd_pr__pnp_05v5_W0p68L0p68\n" in text


@pytest.mark.parametrize("units, order", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_centroid_order(units, order):
    slots = centroid.centroid_order(units)
    assert "".join(slots) == order
    mean = {device: sum(i for i, s in enumerate(slots) if s == device) / units for device in "AB"}
    log(f"{units} units: {order}, centroids {mean}")
    assert mean["A"] == mean["B"]


def test_links_share_no_track():
    slots = ["dummy"] + centroid.centroid_order(4) + ["dummy"]
    links = []
    for device in "AB":
        links += centroid._chain([i for i, s in enumerate(slots) if s == device])
    for side in ("top", "bottom"):
        placed = list(centroid._tracks([link for link in links if link[2] == side]))
        for (a, b, _), track in placed:
            for (c, d, _), other in placed:
                if (a, b) != (c, d) and track == other:
                    assert max(a, b) < min(c, d) or max(c, d) < min(a, b)


# Bad input

@pytest.mark.parametrize("call, error, rule", [
    (lambda cache: centroid.pnp_array("W1p00L1p00", cache), kit.KitError, "emitter.size"),
    (lambda cache: BipolarSpec("pnp_nokit", "W3p40L3p40").check(), kit.KitError, "device"),
    (lambda cache: ResistorSpec("res_nokit_po", "0p35", 4.0).check(), kit.KitError, "device"),
    (lambda cache: centroid.res_pair("0p50", 4.0, 4, cache), kit.KitError, "variant"),
    (lambda cache: centroid.res_pair("0p35", 0.45, 4, cache), kit.KitError, "l.min"),
    (lambda cache: centroid.res_pair("0p69", 0.495, 4, cache), kit.KitError, "l.min"),
    (lambda cache: centroid.res_pair("0p35", 4.002, 4, cache), kit.KitError, "grid"),
    (lambda cache: centroid.res_pair("0p35", "4", 4, cache), kit.KitError, "l.value"),
    (lambda cache: centroid.res_pair("0p35", 4.0, 3, cache), PrimitiveError, "units.centroid"),
    (lambda cache: centroid.res_pair("0p35", 4.0, 5, cache), PrimitiveError, "units.centroid"),
    (lambda cache: centroid.res_pair("0p35", 4.0, 0, cache), PrimitiveError, "units.min"),
    (lambda cache: centroid.res_pair("0p35", 4.0, 4.0, cache), PrimitiveError, "units.value"),
    (lambda cache: Circuit("x", ["A"]).add_bipolar("Q1", "pnp_05v5", "W3p40", "A", "A", "A"),
     kit.KitError, "emitter.size"),
    (lambda cache: Circuit("x", ["A"]).add_resistor("R1", "res_xhigh_po", "0p35", "A", "A", "A", 0.3),
     kit.KitError, "l.min"),
])
def test_bad_input_is_refused_before_drawing(tmp_path, call, error, rule):
    cache = tmp_path / "devices"
    with pytest.raises(error) as caught:
        call(cache)
    log(f"refused: {caught.value}")
    assert str(caught.value).startswith(rule + ":")
    assert not cache.exists() or not any(cache.iterdir())


def test_resistor_length_at_minimum_is_legal():
    assert kit.check_resistor("res_xhigh_po", "0p35", 0.5).l_min == 0.5


# Layout faults: a unit moved, a dummy removed

def _instance(layout, top, box):
    """The subcell instance whose body lies in BOX (um)."""
    centre = db.DPoint((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    found = [inst for inst in top.each_inst() if inst.dbbox().contains(centre)]
    assert len(found) == 1, f"{len(found)} instances at {centre}"
    return found[0]


def _edited(out, cells, case, tmp_path, remove=False):
    name = case["cell"]
    expect = json.loads(json.dumps(cells[name].expect))
    box = expect["arrays"][0]["units"][case["device"]][case["unit"]]
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    inst = _instance(layout, top, box)
    if remove:
        inst.delete()
    else:
        inst.transform(db.Trans(case["dx_nm"], case["dy_nm"]))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return check.check_cell(path, expect)


def _fault_cases(key):
    return json.loads((CASES / "centroid_faults.json").read_text())[key]


@pytest.mark.parametrize("case", _fault_cases("moves"),
                         ids=lambda c: f"{c['cell']}-{c['device']}{c['unit']}-{c['dx_nm']}x{c['dy_nm']}nm")
def test_moved_unit(built, tmp_path, case):
    out, cells = built
    report = _edited(out, cells, case, tmp_path)
    row = next(row for row in report.rows if row.rule == "array.centroid")
    log(f"{case['cell']}: {case['device']} unit {case['unit']} moved by ({case['dx_nm']}, {case['dy_nm']}) nm: "
        f"centroid {row.value} um, {row.status}")
    assert row.value == pytest.approx(case["centroid_nm"] / 1000, abs=1e-6)
    assert row.status == case["status"]
    if case["status"] == "PASS":
        assert report.ok, report.text()


@pytest.mark.parametrize("case", _fault_cases("removals"), ids=lambda c: f"{c['cell']}-{c['device']}{c['unit']}")
def test_missing_dummy(built, tmp_path, case):
    out, cells = built
    report = _edited(out, cells, case, tmp_path, remove=True)
    row = next(row for row in report.rows if row.rule == case["rule"])
    log(f"{case['cell']}: {case['device']} {case['unit']} removed: {row.rule} {row.value}, {row.status}")
    assert row.status == "FAIL"
    assert not report.ok


# Second method: dVBE of the extracted arrays against V_T ln 8

BIAS_LARGE_A = 5e-6
BIAS_SMALL_A = BIAS_LARGE_A * (0.68 * 0.68) / (3.4 * 3.4)    # the same emitter current density
TEMP_C = 27.0
TOLERANCE = 0.03
ARRAYS = ("pnp_array_s", "pnp_array_l")

# The kit's W0p68L0p68 model has a forward emission coefficient of 1.028, so the small array's dVBE
# lies at least 2.8% over V_T ln 8 at any current. This case stays in as a listed miss.
class OutsideTolerance(AssertionError):
    """A simulated dVBE outside its tolerance, as opposed to a run that could not be made."""


SMALL_MISS = pytest.mark.xfail(strict=True, raises=OutsideTolerance, reason="listed miss: pnp_array_s dVBE 56.01 mV at tt, 0.2 uA, "
                               "4.1% over V_T ln 8 (model n_F 1.028); best figure 4.1% over")

DECK = """* dVBE of the extracted 1:8 pnp arrays
.lib {models} tt
.temp {temp}
.include {small}
.include {large}
vground vss 0 0
is_one 0 e1s dc {small_bias}
is_eight 0 e8s dc {small_bias}
il_one 0 e1l dc {large_bias}
il_eight 0 e8l dc {large_bias}
xs e1s e8s vss pnp_array_s
xl e1l e8l vss pnp_array_l
.control
set num_threads=1
op
let small = v(e1s) - v(e8s)
let large = v(e1l) - v(e8l)
echo "dvbe pnp_array_s $&small"
echo "dvbe pnp_array_l $&large"
.endc
.end
"""


def thermal_dvbe(temp_c):
    """V_T ln 8 in volts at TEMP_C."""
    return thermal_voltage(temp_c) * math.log(8)


def read_dvbe(text, cells):
    """dVBE of each cell from the deck's output; a missing or unparsed value fails."""
    found = {}
    for cell in cells:
        match = re.search(rf"^dvbe {cell} (\S+)$", text, re.MULTILINE)
        if match is None:
            raise ValueError(f"no dVBE of {cell} in the simulator's output")
        found[cell] = float(match.group(1))
    return found


def dvbe_agrees(measured, expected, tolerance):
    return math.isfinite(measured) and abs(measured / expected - 1) <= tolerance


def test_thermal_voltage_by_hand():
    assert thermal_dvbe(TEMP_C) * 1000 == pytest.approx(53.78, abs=0.01)


@pytest.mark.parametrize("measured_mv, agrees", [
    (54.6, True), (-54.6, False), (107.6, False), (26.9, False), (53.78 * 0.667, False), (53.78 * 0.935, False),
    (float("nan"), False)])
def test_dvbe_comparison_catches_swaps_and_factors(measured_mv, agrees):
    assert dvbe_agrees(measured_mv / 1000, thermal_dvbe(TEMP_C), TOLERANCE) is agrees


@pytest.mark.parametrize("text", ["", "dvbe pnp_array_s 0.06\n", "dvbe pnp_array_s 0.06\ndvbe pnp_array_l nan?\n"])
def test_garbled_simulator_output_fails(text):
    with pytest.raises(ValueError):
        read_dvbe(text, ARRAYS)


@pytest.fixture(scope="module")
def simulated_dvbe(tmp_path_factory):
    """dVBE of both extracted arrays at tt, 27 C, from one ngspice run."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file(), f"{models} is missing"
    for cell in ARRAYS:
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), f"build/gds/{cell}.gds is missing: run make"

    # Extract both arrays
    paths = extract("signoff/primitives.toml", ARRAYS)

    # Simulate both at equal emitter currents
    folder = tmp_path_factory.mktemp("dvbe")
    deck = folder / "dvbe.sp"
    deck.write_text(DECK.format(models=models, temp=TEMP_C, small=paths["pnp_array_s"],
                                large=paths["pnp_array_l"], small_bias=BIAS_SMALL_A, large_bias=BIAS_LARGE_A))
    log("running ngspice at tt, 27 C, 0.2 uA (small) and 5 uA (large) into E1 and into E8")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    return read_dvbe(result.stdout, ARRAYS)


@pytest.mark.parametrize("cell", [pytest.param("pnp_array_s", marks=SMALL_MISS), "pnp_array_l"])
def test_extracted_dvbe_against_thermal_voltage(simulated_dvbe, cell):
    expected = thermal_dvbe(TEMP_C)
    dvbe = simulated_dvbe[cell]
    log(f"{cell}: dVBE {dvbe * 1000:.2f} mV against V_T ln 8 = {expected * 1000:.2f} mV "
        f"({(dvbe / expected - 1) * 100:+.1f}%, limit {TOLERANCE * 100:.0f}%)")
    if not dvbe_agrees(dvbe, expected, TOLERANCE):
        raise OutsideTolerance(f"{cell}: dVBE {dvbe * 1000:.2f} mV")
