"""Hand solution of the bandgap core against one ngspice operating point."""

import math
import os
import re
import shutil
from dataclasses import replace

import pytest

from conftest import ROOT, log, stream_ngspice
from lilmatch import bandgap_hand as hand
from lilmatch.bandgap_hand import BandgapHandError
from lilmatch.cells.bandgap import Sizes
from lilmatch.kit import load_kit

NETLIST = ROOT / "build" / "spice" / "bandgap.spice"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
TROUBLE = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such command|"
                     r"Warning from checkvalid|Undefined parameter", re.I)
TIMEOUT = 60
VDD = 1.8
VBE = 0.685
STEP = 0.001
PRINTED = ("dvbe", "ptat", "vref", "vx", "vy", "ve8", "offset")

DECK = """* bandgap core operating point at tt, {vdd} V and 27 C
.lib {library} tt
.temp 27
.include cell.spice
.option method=gear reltol=1e-4 itl1=500 itl2=500

vsupply vdd 0 {vdd}
vground vss 0 0
.nodeset v(xdut.G)={gate} v(xdut.NA)=0.9 v(xdut.NB)=0.9 v(vref)=1.25
xdut vref vcf0 vcs0 vdd vss bandgap

.control
op
let dvbe = v(xdut.x) - v(xdut.e8)
let ptat = i(v.xdut.vptat)
let vx = v(xdut.x)
let vy = v(xdut.y)
let ve8 = v(xdut.e8)
let offset = vx - vy
echo "bandgap_hand: operating point done"
echo "dvbe = $&dvbe"
echo "ptat = $&ptat"
echo "vref = $&v(vref)"
echo "vx = $&vx"
echo "vy = $&vy"
echo "ve8 = $&ve8"
echo "offset = $&offset"
.endc
.end
"""


def design():
    return hand.solve(VBE)


def scaled(figures, **factors):
    return {name: value * factors.get(name, 1.0) for name, value in figures.items()}


# Strip, thermal voltage and the core equations

def test_strip_and_thermal_voltage():
    strip = 2000 * (8 - 0.0592) / (0.69 - 0.056) + 2 * 188.2 / (0.69 - 0.056 + 1.41)
    log(f"bandgap_hand: strip {strip:.1f} ohm, V_T {hand.thermal_voltage() * 1e3:.4f} mV")
    assert hand.design_strip(Sizes()) == pytest.approx(strip, rel=1e-12)
    assert strip == pytest.approx(25234, rel=1e-4)
    assert hand.thermal_voltage(27.0) == pytest.approx(0.0258650, rel=1e-5)


def test_solution_meets_the_core_equations():
    core = design()
    strip = core.strip
    sizes = Sizes()
    r1, r3a, r3b, r4 = (count * strip for count in (sizes.ptat_units, sizes.vbe_units, sizes.vbe_units_b,
                                                    sizes.ref_units_r))
    unit = core.branch - VBE / r3a
    eight = core.branch - VBE / r3b
    log(f"bandgap_hand: DVBE {core.dvbe * 1e3:.4f} mV, PTAT {core.ptat * 1e6:.4f} uA, "
        f"VREF {core.vref:.4f} V after {core.iterations} steps")
    assert eight == pytest.approx(core.dvbe / r1, rel=1e-9)
    assert core.dvbe == pytest.approx(hand.thermal_voltage() * math.log(8 * unit / eight), rel=1e-9)
    assert core.vref == pytest.approx(r4 * core.branch, rel=1e-12)


def test_solution_follows_the_sizes():
    core = design()
    longer = hand.solve(VBE, replace(Sizes(), ref_units_r=22))
    wider = hand.solve(VBE, replace(Sizes(), ref_units=4))
    assert longer.vref == pytest.approx(core.vref * 22 / 20, rel=1e-12)
    assert wider.vref == pytest.approx(core.vref * 2, rel=1e-12)
    assert hand.solve(VBE, replace(Sizes(), ptat_units=3)).ptat < core.ptat


@pytest.mark.parametrize("sizes", [replace(Sizes(), ptat_units=0), replace(Sizes(), vbe_units_b=-2),
                                   replace(Sizes(), res_variant="0p50"), replace(Sizes(), res_length=0.1)],
                         ids=["ptat_units", "vbe_units_b", "res_variant", "res_length"])
def test_unusable_sizes_fail(sizes):
    with pytest.raises(BandgapHandError):
        hand.solve(VBE, sizes)


@pytest.mark.parametrize("keywords", [{"vbe": 0.0}, {"vbe": -0.65}, {"vbe": "0.65"}, {"vbe": float("nan")},
                                      {"vbe": None}, {"strip": 0.0}, {"strip": -25e3}, {"temperature": -300.0},
                                      {"temperature": "27"}])
def test_zero_negative_or_garbled_hand_input_fails(keywords):
    with pytest.raises(BandgapHandError):
        hand.solve(**keywords)


# Tolerances

@pytest.mark.parametrize("name", hand.FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_a_tolerance_fails_and_just_inside_passes(name, sign):
    core = design()
    tolerance = hand.TOLERANCES[name]
    outside = hand.compare(scaled(core.figures(), **{name: 1 + sign * (tolerance + STEP)}), core)
    inside = hand.compare(scaled(core.figures(), **{name: 1 + sign * (tolerance - STEP)}), core)
    log(f"bandgap_hand: {name} {sign * (tolerance + STEP):+.3f} passed {outside.passed}, "
        f"{sign * (tolerance - STEP):+.3f} passed {inside.passed}")
    assert not outside.passed and outside.worst == name
    assert inside.passed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_ptat_current_fails(factor):
    core = design()
    assert not hand.compare(scaled(core.figures(), ptat=factor), core).passed


def test_swapped_sense_fails():
    core = design()
    with pytest.raises(BandgapHandError, match="dvbe"):
        hand.compare(scaled(core.figures(), dvbe=-1.0), core)


def test_swapped_r1_and_r3_fail():
    sizes = Sizes()
    core = design()

    # Swap R1 with R3B, which still leaves an operating point
    swapped = hand.solve(VBE, replace(sizes, ptat_units=sizes.vbe_units_b, vbe_units_b=sizes.ptat_units))
    comparison = hand.compare(swapped.figures(), core)
    log(f"bandgap_hand: R1 and R3B swapped: {comparison.differences}")
    assert not comparison.passed
    assert not hand.compare(core.figures(), swapped).passed

    # Swap R1 with R3A, which leaves Q1 no current
    with pytest.raises(BandgapHandError, match="no operating point"):
        hand.solve(VBE, replace(sizes, ptat_units=sizes.vbe_units, vbe_units=sizes.ptat_units))


@pytest.mark.parametrize("factors, worst, passed", [({"dvbe": 1.02, "ptat": 0.975, "vref": 1.01}, "ptat", True),
                                                    ({"dvbe": 1.04, "ptat": 1.0, "vref": 1.06}, "dvbe", False),
                                                    ({"dvbe": 1.0, "ptat": 1.01, "vref": 0.96}, "vref", True)])
def test_worst_figure_in_both_orders(factors, worst, passed):
    core = design()
    simulated = scaled(core.figures(), **factors)
    for order in (hand.FIGURES, hand.FIGURES[::-1]):
        comparison = hand.compare({name: simulated[name] for name in order},
                                  {name: core.figures()[name] for name in order})
        log(f"bandgap_hand: order {order}: worst {comparison.worst}, passed {comparison.passed}")
        assert comparison.worst == worst
        assert comparison.passed is passed


# Missing, garbled and non-positive figures

@pytest.mark.parametrize("value", [0.0, -1.1e-6, float("nan"), float("inf"), "1.1e-6", "garbled", None, True])
@pytest.mark.parametrize("name", hand.FIGURES)
def test_unusable_figure_fails(name, value):
    core = design()
    figures = core.figures() | {name: value}
    with pytest.raises(BandgapHandError, match=name):
        hand.compare(figures, core)
    with pytest.raises(BandgapHandError, match=name):
        hand.compare(core.figures(), figures)


@pytest.mark.parametrize("name", hand.FIGURES)
def test_missing_figure_fails(name):
    core = design()
    figures = {key: value for key, value in core.figures().items() if key != name}
    with pytest.raises(BandgapHandError, match=name):
        hand.compare(figures, core)
    with pytest.raises(BandgapHandError):
        hand.compare(None, core)


def test_reads_each_printed_figure_once():
    text = "Note: operating point\ndvbe = 5.6719e-02\nptat = 1.1235e-06\n vref = 1.1841\n"
    assert hand.read_figures(text) == {"dvbe": 5.6719e-02, "ptat": 1.1235e-06, "vref": 1.1841}


@pytest.mark.parametrize("text", ["dvbe = 5.6e-02\nptat = 1.1e-06\n",
                                  "dvbe = 5.6e-02\nptat = 1.1e-06\nvref = 1.18V\n",
                                  "dvbe = 5.6e-02\nptat = 1.1e-06\nvref = 1.18\nvref = 1.19\n"])
def test_missing_garbled_or_repeated_line_fails(text):
    with pytest.raises(BandgapHandError, match="vref"):
        hand.read_figures(text)
    with pytest.raises(BandgapHandError):
        hand.read_figures("")


# One operating point of the schematic

def sensed_netlist(sizes):
    """The schematic with a 0 V source between R1's last strip and E8, to read the PTAT current."""
    text = NETLIST.read_text()
    text, count = re.subn(rf"(?m)^(XR1_{sizes.ptat_units}\s+\S+\s+)E8(\s)", r"\1E8_SENSE\2", text)
    assert count == 1, f"{NETLIST.name} has no single R1 strip {sizes.ptat_units} into E8"
    text, count = re.subn(r"(?m)^\.ends bandgap\s*$", "VPTAT E8_SENSE E8 0\n.ends bandgap", text)
    assert count == 1, f"{NETLIST.name} has no single .ends bandgap"
    return text


def test_hand_figures_match_the_operating_point(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}: run make build")

    # Write the deck, the sensed cell and ngspice's settings
    (tmp_path / "cell.spice").write_text(sensed_netlist(Sizes()))
    (tmp_path / "run.sp").write_text(DECK.format(vdd=VDD, gate=round(VDD - 1.2, 3), library=load_kit().spice_lib))
    (tmp_path / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # Run one operating point
    log("bandgap_hand: operating point at tt, 1.8 V, 27 C")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path), "OMP_NUM_THREADS": "1"}
    returncode, text, expired = stream_ngspice([ngspice, "-b", "run.sp"], tmp_path, "bandgap_hand", TIMEOUT,
                                               environment)
    (tmp_path / "run.log").write_text(text)
    assert not expired, f"ngspice ran past {TIMEOUT} s; see {tmp_path / 'run.log'}"
    assert returncode == 0, f"ngspice exited with {returncode}; see {tmp_path / 'run.log'}"
    trouble = [line for line in text.split("\n") if TROUBLE.search(line)]
    assert not trouble, f"ngspice reported {trouble[:3]}; see {tmp_path / 'run.log'}"

    # Solve the hand equations from V(X) and compare
    printed = hand.read_figures(text, PRINTED)
    log(f"bandgap_hand: simulated DVBE {printed['dvbe'] * 1e3:.4f} mV, PTAT {printed['ptat'] * 1e6:.4f} uA, "
        f"V(X) {printed['vx']:.5f} V, V(Y) {printed['vy']:.5f} V, V(E8) {printed['ve8']:.5f} V, "
        f"VREF {printed['vref']:.5f} V, V(X) - V(Y) {printed['offset'] * 1e6:+.1f} uV")
    core = hand.solve(printed["vx"])
    assumed = hand.solve(hand.VBE_ASSUMED)
    log(f"bandgap_hand: hand from V(X) took {core.iterations} steps, strip {core.strip:.1f} ohm")
    log(f"bandgap_hand: hand at V_BE {hand.VBE_ASSUMED} V: DVBE {assumed.dvbe * 1e3:.4f} mV, "
        f"PTAT {assumed.ptat * 1e6:.4f} uA, VREF {assumed.vref:.4f} V")
    comparison = hand.compare(printed, core)
    for line in hand.table(comparison, printed, core):
        log(f"bandgap_hand: {line}")
    assert comparison.passed, f"{comparison.worst} is {comparison.differences[comparison.worst]:+.2%} off the hand figure"
