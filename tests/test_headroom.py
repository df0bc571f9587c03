"""Headroom reader: extracted devices, matching, printed operating points and the least margin."""

import importlib.util
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace

import pytest

from conftest import ROOT, log
from lilmatch import headroom
from lilmatch.bandgap_hand import thermal_voltage
from lilmatch.cells import bandgap
from lilmatch.circuit import Circuit
from lilmatch.kit import load_kit
from lilmatch.transfer_decks import TROUBLE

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
    assert [device.name for device in devices] == ["X0", "X1", "X2", "X3"]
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


# Hand margins at one operating point of the schematic

SCHEMATIC = ROOT / "build" / "spice" / "bandgap.spice"
VDD = 1.8
TEMPERATURE = 27.0
LABEL = "t27"
TIMEOUT = 60
THERMAL = thermal_voltage(TEMPERATURE)
NODES = {"VDD": "vdd", "G": "xdut.g", "NA": "xdut.na", "NB": "xdut.nb", "TAIL": "xdut.tail", "VN": "xdut.vn",
         "VCF0": "vcf0"}
NODE_LINE = re.compile(r"^node: (\S+) (\S+)$", re.M)

# Polarity, drain, gate and source as the design intends them, not as the netlist gives them
TERMINALS = {"XMPA1": (-1, "NA", "G", "VDD"), "XMN2_1": (1, "G", "NA", "TAIL")}

# The model reads its terminals inside the diffusion resistance that nrd and nrs add, so V_GS and V_DS sit a
# fraction of a millivolt off the node voltages. The hand V_DSAT differs from the model's own definition by up
# to about 2 U_T, which is the margin's tolerance.
TOLERANCES = {"vgs": 0.005, "vds": 0.005, "saturation": 2 * THERMAL}


@dataclass(frozen=True)
class Hand:
    """One device's figures from node voltages, in the device's own polarity (V)."""

    vgs: float
    vds: float
    vdsat: float

    @property
    def saturation(self):
        return self.vds - self.vdsat


def hand_figures(instance, nodes, vth):
    polarity, drain, gate, source = TERMINALS[instance]
    vgs = polarity * (nodes[gate] - nodes[source])
    vds = polarity * (nodes[drain] - nodes[source])

    # Take V_DSAT as the square-law overdrive but never below 4 U_T, where a weak-inversion drain current is
    # within 2 % of its saturated value
    return Hand(vgs, vds, max(vgs - abs(vth), 4 * THERMAL))


def compare(hand, vgs, vds, saturation):
    """Differences of the reader's figures from the hand figures (V), and the names outside their tolerance."""
    differences = {"vgs": vgs - hand.vgs, "vds": vds - hand.vds, "saturation": saturation - hand.saturation}
    outside = [name for name, difference in differences.items() if not abs(difference) <= TOLERANCES[name]]
    return differences, outside


def read_nodes(text):
    nodes = {}
    for name, value in NODE_LINE.findall(text or ""):
        if name in nodes:
            raise headroom.HeadroomError(f"read: node {name} was printed twice")
        try:
            nodes[name] = float(value)
        except ValueError:
            raise headroom.HeadroomError(f"read: node {name} printed {value!r}, which is no number") from None
    if missing := [name for name in NODES if name not in nodes]:
        raise headroom.HeadroomError(f"read: no voltage for node {', '.join(missing)}")
    return nodes


def read_point(text, matched):
    """Node voltages and the reader's margins, by instance, from one run's printed lines."""
    margins = headroom.read(text, matched, LABEL)
    return read_nodes(text), {margin.instance: margin for margin in margins}


def load_bench():
    spec = importlib.util.spec_from_file_location("bandgap_headroom", ROOT / "benches" / "bandgap_headroom.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """The printed lines of one operating point at tt, 1.8 V and 27 C, and the probed devices."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    if not SCHEMATIC.is_file():
        pytest.fail(f"missing {SCHEMATIC}: run make build")
    folder = tmp_path_factory.mktemp("headroom")

    # Probe the two devices with the bench's own deck
    devices = headroom.instances(SCHEMATIC.read_text(), "bandgap")
    matched = headroom.match(devices, bandgap.circuit())
    probed = {instance: matched[instance] for instance in TERMINALS}
    nodes = []
    for name, vector in NODES.items():
        nodes += [f"let node_now = v({vector})", f'echo "node: {name} $&node_now"']
    header = folder / "header.spice"
    header.write_text(f".lib {load_kit().spice_lib} tt\n")
    deck = load_bench().deck(header, SCHEMATIC, VDD, [TEMPERATURE],
                             nodes + headroom.probe_lines(devices, probed, "xdut"))
    (folder / "headroom.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # Run it with the notes kept apart from the printed lines
    log(f"headroom: operating point of the schematic at tt, {VDD} V, {TEMPERATURE:g} C in {folder}")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with open(folder / "headroom.out", "w") as out, open(folder / "headroom.err", "w") as err:
        done = subprocess.run([ngspice, "-b", "headroom.sp"], cwd=folder, stdout=out, stderr=err,
                              stdin=subprocess.DEVNULL, env=environment, timeout=TIMEOUT)
    text = (folder / "headroom.out").read_text(errors="replace")
    notes = (folder / "headroom.err").read_text(errors="replace")
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {folder / 'headroom.err'}"
    trouble = [line.strip() for line in (text + notes).split("\n") if TROUBLE.search(line)]
    assert not trouble, f"ngspice reported {trouble[:3]}; see {folder / 'headroom.err'}"
    for line in text.split("\n"):
        if line.startswith(("node:", "headroom:")):
            log(line)
    return text, probed


@pytest.mark.parametrize("instance", TERMINALS)
def test_hand_margin_matches_the_reader(operating_point, instance):
    text, probed = operating_point
    nodes, margins = read_point(text, probed)
    margin = margins[instance]
    hand = hand_figures(instance, nodes, margin.vth)
    differences, outside = compare(hand, margin.vgs, margin.vds, margin.saturation)
    log(f"headroom: {instance} hand: V_GS {hand.vgs:.4f} V_DS {hand.vds:.4f} V_DSAT {hand.vdsat:.4f}, "
        f"margin {hand.saturation * 1e3:.1f} mV")
    log(f"headroom: {instance} reader: V_GS {margin.vgs:.4f} V_DS {margin.vds:.4f} V_DSAT {margin.vdsat:.4f}, "
        f"margin {margin.saturation * 1e3:.1f} mV")
    log(f"headroom: {instance} reader less hand: "
        + ", ".join(f"{name} {difference * 1e3:+.1f} mV (within {TOLERANCES[name] * 1e3:.1f})"
                    for name, difference in differences.items()))
    assert not outside, f"{instance}: {outside} outside the tolerance, differences {differences}"


def figures(margin):
    return margin.vgs, margin.vds, margin.saturation


# The reader takes |V_DS|, so a drain and source swap leaves its margin alone and only V_DS shows it
WRONG = {"margin_doubled": ("saturation", lambda margin: (margin.vgs, margin.vds, 2 * margin.saturation)),
         "margin_halved": ("saturation", lambda margin: (margin.vgs, margin.vds, margin.saturation / 2)),
         "margin_negated": ("saturation", lambda margin: (margin.vgs, margin.vds, -margin.saturation)),
         "drain_source_swapped": ("vds", lambda margin: figures(replace(margin, vds=-margin.vds))),
         "gate_drain_swapped": ("vgs", lambda margin: figures(replace(margin, vgs=margin.vds, vds=margin.vgs)))}


@pytest.mark.parametrize("wrong", WRONG)
@pytest.mark.parametrize("instance", TERMINALS)
def test_wrong_reader_figure_fails(operating_point, instance, wrong):
    text, probed = operating_point
    nodes, margins = read_point(text, probed)
    margin = margins[instance]
    hand = hand_figures(instance, nodes, margin.vth)
    name, change = WRONG[wrong]
    differences, outside = compare(hand, *change(margin))
    log(f"headroom: {instance} {wrong}: {name} off by {differences[name] * 1e3:+.1f} mV, outside {outside}")
    assert name in outside


def test_nan_figure_fails(operating_point):
    text, probed = operating_point
    nodes, margins = read_point(text, probed)
    margin = margins["XMPA1"]
    assert compare(hand_figures("XMPA1", nodes, margin.vth), margin.vgs, margin.vds, float("nan"))[1]


def node_line(name):
    return rf"(?m)^node: {name} \S+\n"


def device_line(instance):
    return rf"(?m)^headroom: {instance} {LABEL} .*\n"


@pytest.mark.parametrize("pattern, change", [
    (node_line("TAIL"), lambda line: ""),
    (node_line("NA"), lambda line: line.replace("node: NA ", "node: NA 0.9x")),
    (node_line("G"), lambda line: line * 2),
    (device_line("XMN2_1"), lambda line: ""),
    (device_line("XMPA1"), lambda line: re.sub(r" vds \S+", " vds 0.86x", line)),
    (device_line("XMPA1"), lambda line: line.replace(" vdsat ", " vdsa ")),
], ids=["node_missing", "node_garbled", "node_repeated", "device_missing", "device_garbled", "device_mangled"])
def test_missing_or_garbled_printed_line_fails(operating_point, pattern, change):
    text, probed = operating_point
    changed, count = re.subn(pattern, lambda found: change(found.group(0)), text)
    assert count == 1 and changed != text
    with pytest.raises(headroom.HeadroomError) as error:
        read_point(changed, probed)
    log(f"headroom: {error.value}")
