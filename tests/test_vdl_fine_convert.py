"""Conversion smoke test of the extracted fine stage."""

import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import extract, log, stream_ngspice
from lilmatch.convert import STAGES, ConvertError, read_code, read_codes

VDD = 1.8
# Replica locks at tt on the extracted cells
VCF = 0.969
VCS = 0.953
POINTS = (0.5, 8.5, 15.5)
EXPECTED = {0.5: 0, 8.5: 8, 15.5: 15}
TIMEOUT = 900

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TROUBLE = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such command|"
                     r"Warning from checkvalid|Undefined parameter|unknown subckt", re.I)

# One conversion per run. Q is read at 12.9 ns, 2.4 ns after both falling edges leave the output
# dummies of locked lines, so the word is read whole even if the lines run 30% slow.
# The maximum step is 10 ps. Against a 2.5 ps step it moved the tap leads of the schematic by at
# most 0.13 ps (0.6 ps at 20 ps), where each lead lies 12 ps from a code edge. A reltol of 1e-4
# moved them by less than 0.1 ps, so the default is kept.
DECK = """* vdl_fine conversion at tt, dT {dt_lsb} LSB
.lib {models} tt
.temp 27
.include {netlist}
.option noinit

.param vdd={vdd} vcf={vcf} vcs={vcs}
.param lsb=24.414p dt_lsb={dt_lsb}
.param start=0.5n width=2.5n

vsupply vdd 0 {{vdd}}
vfast_control vcf 0 {{vcf}}
vslow_control vcs 0 {{vcs}}
vstart start 0 pulse(0 {{vdd}} {{start}} 50p 50p {{width}} 100n)
vstop stop 0 pulse(0 {{vdd}} {{start + dt_lsb*lsb}} 50p 50p {{width}} 100n)
{instance}

.control
set num_threads=1
save {bits} vdd
tran 2p 13n 0 10p
let half = v(vdd)[0] / 2

* Count the ones of Q
* A failed measurement leaves its old value behind, so each level is cleared first.
let ones = 0
foreach k {indices}
  unlet level
  meas tran level find v(q$k) at=12.9n
  echo "bit dt={dt_lsb} q$k = $&level"
  let ones = ones + (level gt half)
end
echo "code dt={dt_lsb} = $&ones"
.endc
.end
"""


class CannotRun(AssertionError):
    """A tool or file is missing, or ngspice did not run through."""


def instance(netlist):
    """The vdl_fine instance line, wired by port name so that any port order of the netlist works."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.search(r"^\.subckt\s+vdl_fine\s+(.*)$", text, re.M | re.I)
    if not found:
        raise CannotRun(f"{netlist} has no subcircuit vdl_fine")

    # Map every port to a bench net
    nets = {"START": "start", "STOP": "stop", "VCS": "vcs", "VCF": "vcf", "VDD": "vdd", "VSS": "0"}
    nets |= {f"Q[{k}]": f"q{k}" for k in range(STAGES)}
    ports = found.group(1).split()
    if sorted(port.upper() for port in ports) != sorted(nets):
        raise CannotRun(f"vdl_fine in {netlist} has ports {ports}, not {list(nets)}")
    return "xfine " + " ".join(nets[port.upper()] for port in ports) + " vdl_fine"


def write_deck(folder, netlist, dt_lsb):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise CannotRun(f"{models} is missing")
    deck = folder / "convert.sp"
    deck.write_text(DECK.format(models=models, netlist=netlist, vdd=VDD, vcf=VCF, vcs=VCS, dt_lsb=dt_lsb,
                                instance=instance(netlist), bits=" ".join(f"q{k}" for k in range(STAGES)),
                                indices=" ".join(str(k) for k in range(STAGES))))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def run_point(folder, netlist, dt_lsb):
    """Run one conversion in its own folder on one thread; return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, netlist, dt_lsb)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    # Run and keep the log
    began = time.monotonic()
    returncode, text, expired = stream_ngspice(["ngspice", "-b", deck.name], folder, "code ", TIMEOUT, environment)
    (folder / "convert.log").write_text(text)
    log(f"dT {dt_lsb} LSB ran in {time.monotonic() - began:.0f} s")

    # Fail on a hang, a crash or a complaint
    if expired:
        raise CannotRun(f"ngspice ran past {TIMEOUT} s at dT {dt_lsb} LSB; see {folder / 'convert.log'}")
    if returncode != 0:
        raise CannotRun(f"ngspice exited with {returncode} at dT {dt_lsb} LSB; see {folder / 'convert.log'}")
    trouble = [line for line in text.split("\n") if TROUBLE.search(line)]
    if trouble:
        raise CannotRun(f"ngspice reported {trouble[:3]} at dT {dt_lsb} LSB; see {folder / 'convert.log'}")
    return text


def convert(folder, netlist, points=POINTS):
    """Run every point as its own ngspice process, side by side; return the code by dT."""
    if not shutil.which("ngspice"):
        raise CannotRun("ngspice is not on the PATH")
    if not Path(netlist).is_file():
        raise CannotRun(f"{netlist} is missing")
    log(f"converting dT {', '.join(map(str, points))} LSB on {Path(netlist).name} at tt, "
        f"VCF {VCF} V, VCS {VCS} V")

    # Start all runs, then wait for every one of them
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        runs = {point: pool.submit(run_point, Path(folder) / f"dt_{point}", Path(netlist), point)
                for point in points}
    failures = [str(run.exception()) for run in runs.values() if run.exception()]
    if failures:
        raise CannotRun("\n".join(failures))
    outputs = {point: run.result() for point, run in runs.items()}

    codes = read_codes(outputs, points, VDD)
    for point, (code, bits) in codes.items():
        log(f"dT {point} LSB: code {code}, Q[0:15] {''.join(map(str, bits))}")
    return {point: code for point, (code, _) in codes.items()}


@pytest.fixture(scope="module")
def extracted_fine():
    return extract("signoff/vdl_fine.toml", ["vdl_fine"])["vdl_fine"]


# Conversion

def test_extracted_codes(tmp_path, extracted_fine):
    codes = convert(tmp_path, extracted_fine)
    assert codes == EXPECTED, f"codes {codes}, expected {EXPECTED}"


# Parser

def output(dt_lsb, levels, code=None):
    lines = [f"bit dt={dt_lsb} q{k} = {level}" for k, level in enumerate(levels)]
    ones = sum(float(level) > VDD / 2 for level in levels) if code is None else code
    return "\n".join(lines + [f"code dt={dt_lsb} = {ones}"]) + "\n"


def test_parser_reads_a_thermometer_word():
    text = output(8.5, ["1.8"] * 8 + ["2.0507E-05"] * 7 + ["-1.5294E-05"])
    assert read_code(text, 8.5, VDD) == (8, [1] * 8 + [0] * 8)


def test_parser_reads_either_side_of_half_vdd():
    levels = ["0.0"] * STAGES
    levels[3], levels[4] = "0.9001", "0.8999"
    code, bits = read_code(output(0.5, levels), 0.5, VDD)
    assert (bits[3], bits[4], code) == (1, 0, 1)


def test_parser_fails_on_a_missing_bit():
    text = output(8.5, ["1.8"] * STAGES).replace("bit dt=8.5 q5 = 1.8\n", "")
    with pytest.raises(ConvertError, match=r"Q\[5\]"):
        read_code(text, 8.5, VDD)


@pytest.mark.parametrize("level", ["1.8x", "", "nan", "1,8"])
def test_parser_fails_on_a_garbled_level(level):
    levels = ["1.8"] * STAGES
    levels[9] = level
    with pytest.raises(ConvertError):
        read_code(output(15.5, levels, code=STAGES), 15.5, VDD)


def test_parser_fails_on_a_missing_run():
    outputs = {0.5: output(0.5, ["0"] * STAGES), 15.5: output(15.5, ["1.8"] * STAGES)}
    with pytest.raises(ConvertError, match="no run"):
        read_codes(outputs, POINTS, VDD)


def test_parser_fails_on_an_empty_run():
    with pytest.raises(ConvertError, match="printed nothing"):
        read_code("", 8.5, VDD)


def test_parser_fails_when_the_code_line_disagrees():
    with pytest.raises(ConvertError, match="ones"):
        read_code(output(8.5, ["1.8"] * 8 + ["0"] * 8, code=9), 8.5, VDD)


def test_parser_fails_on_a_missing_code_line():
    text = output(8.5, ["1.8"] * 8 + ["0"] * 8).replace("code dt=8.5 = 8\n", "")
    with pytest.raises(ConvertError, match="code lines"):
        read_code(text, 8.5, VDD)


def test_parser_fails_on_a_bit_of_another_run():
    with pytest.raises(ConvertError, match="is in the run"):
        read_code(output(0.5, ["0"] * STAGES), 8.5, VDD)
