"""Headroom reader: extracted devices, matching, printed operating points and the least margin."""

import pytest

from conftest import log
from lilmatch import headroom
from lilmatch.cells import bandgap
from lilmatch.circuit import Circuit

NETLIST = """* test cell, extracted
.subckt demo A B VDD VSS
X0 a g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 VDD g a VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X2 b b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=1
X4 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
.ends
"""


def demo_circuit():
    cell = Circuit("demo", ["A", "B", "VDD", "VSS"])
    cell.add("MP1", "pfet_01v8", "A", "G", "VDD", 2.0, 2.0, role="core")
    cell.add("MP2", "pfet_01v8", "A", "G", "VDD", 2.0, 2.0, role="core")
    cell.add("MN", "nfet_01v8", "B", "B", "VSS", 1.0, 1.0, role="start_diode")
    return cell


def printed(values):
    return "\n".join(f"headroom: {name} t27 vgs {vgs} vds {vds} vth {vth} vdsat {vdsat}"
                     for name, (vgs, vds, vth, vdsat) in values.items()) + "\n"


def test_reads_instances_and_matches_in_any_case():
    devices = headroom.instances(NETLIST, "demo")
    assert [device.instance for device in devices] == ["X0", "X1", "X2", "X3"]
    matched = headroom.match(devices, demo_circuit())
    log(f"headroom: matched {matched}")
    assert matched == {"X0": ("MP", "core"), "X1": ("MP", "core"), "X2": ("MN", "start_diode")}


def test_unknown_device_fails():
    text = NETLIST.replace("X2 b b VSS", "X2 b a VSS")
    with pytest.raises(headroom.HeadroomError, match="no device of the intent"):
        headroom.match(headroom.instances(text, "demo"), demo_circuit())


@pytest.mark.parametrize("text, cell", [("", "demo"), (NETLIST, "other"),
                                        (NETLIST.replace(" w=1 l=1", " l=1"), "demo")])
def test_missing_or_garbled_netlist_fails(text, cell):
    with pytest.raises(headroom.HeadroomError):
        headroom.instances(text, cell)


def test_margins_and_least_in_both_orders():
    matched = {"X0": ("MP", "core"), "X1": ("MP", "core"), "X2": ("MN", "start_diode")}
    values = {"X0": (-1.1, -0.60, -1.0, -0.15), "X1": (-1.1, -0.30, -1.0, -0.15), "X2": (0.8, 0.8, 0.5, 0.2)}
    for order in (["X0", "X1", "X2"], ["X2", "X1", "X0"]):
        margins = headroom.read(printed({name: values[name] for name in order}), matched, "t27")
        worst = headroom.least(margins)
        log(f"headroom: order {order}: least {worst.instance} {worst.saturation * 1e3:.0f} mV")
        assert worst.instance == "X1"
        assert worst.saturation == pytest.approx(0.15)
        assert worst.overdrive == pytest.approx(0.1)
        rows = headroom.table(margins)
        assert ("MP", "core", 100, 150, "yes") in rows


def test_capacitors_and_switches_are_not_judged():
    matched = {"X0": ("MP", "gate_cap"), "X2": ("MN", "start_diode")}
    margins = headroom.read(printed({"X0": (-1.1, 0.0, -1.0, -0.15), "X2": (0.8, 0.8, 0.5, 0.2)}), matched, "t27")
    assert headroom.least(margins).instance == "X2"
    with pytest.raises(headroom.HeadroomError):
        headroom.least([margin for margin in margins if not margin.judged])


@pytest.mark.parametrize("text", ["", "headroom: X0 t27 vgs -1.1 vds -0.6 vth -1.0 vdsat -0.15\n",
                                  printed({"X0": (-1.1, -0.6, -1.0, -0.15), "X2": ("nan?", 0.8, 0.5, 0.2)}),
                                  printed({"X0": (-1.1, -0.6, -1.0, -0.15), "X9": (0.8, 0.8, 0.5, 0.2)})])
def test_missing_or_garbled_operating_point_fails(text):
    matched = {"X0": ("MP", "core"), "X2": ("MN", "start_diode")}
    with pytest.raises(headroom.HeadroomError):
        headroom.read(text, matched, "t27")


def test_group_names():
    assert headroom.group_name("MPF12") == "MPF"
    assert headroom.group_name("MN1_2") == "MN1"
    assert headroom.group_name("MSS") == "MSS"


def test_every_bandgap_device_has_a_role():
    roles = {device.role for device in bandgap.circuit().devices if hasattr(device, "g")}
    log(f"headroom: bandgap roles {sorted(roles)}")
    assert "" not in roles
    assert {"gate_cap", "ref_cap", "start"} <= roles
