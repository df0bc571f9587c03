"""Conversion smoke test of the extracted fine stage."""

import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, extract, log, stream_ngspice
from lilmatch.convert import STAGES, ConvertError, check_lock, read_code, read_codes, read_lock
from lilmatch.transfer_decks import printed

VDD = 1.8
# Lock of the replicas with the block's own tap load at tt (benches/transfer.py, tests/cases/transfer_tt_lock.txt)
LOCK_CASE = ROOT / "tests" / "cases" / "transfer_tt_lock.txt"
# The block's own lines to 1 ps of their 16-stage targets, so the LSB is within 2 ps / 16
LOCK_TOLERANCE_PS = 1.0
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


# Lock of the block's own lines: the secant search of benches/replica.sp on the fast line from its
# input dummy's output to stage 15 (16 t_f = 6.25 ns) and on the slow line likewise (6.6406 ns)
LOCK_DECK = """* vdl_fine lock of its own lines at tt
.lib {models} tt
.temp 27
.include {netlist}
.option noinit

.param vdd={vdd} vcf={vcf} vcs={vcs}
vsupply vdd 0 {{vdd}}
vfast_control vcf 0 {{vcf}}
vslow_control vcs 0 {{vcs}}
vstart start 0 pulse(0 {{vdd}} 0.5n 50p 50p 20n 100n)
vstop stop 0 pulse(0 {{vdd}} 0.5n 50p 50p 20n 100n)
{instance}

.control
set num_threads=1
save xfine.tfin xfine.tf[15] xfine.tsin xfine.ts[15] vdd vcf vcs
setplot const
let target = vector(2)
let target[0] = 6.25e-9
let target[1] = 6.640625e-9
let tolerance = {tolerance}e-12
let max_steps = 8
let window = 10e-9
let x = vector(2)
let line = vector(2)
let step = 0
let vhalf = {vdd} / 2
let vdone = {vdd} * 0.9

while step lt max_steps
  let step = step + 1
  stop when v(xfine.tf[15]) > $&vdone when v(xfine.ts[15]) > $&vdone
  tran 2p $&window 0 10p
  let tline_fast = 0
  let tline_slow = 0
  meas tran tline_fast trig v(xfine.tfin) val=$&vhalf rise=1 targ v(xfine.tf[15]) val=$&vhalf rise=1
  meas tran tline_slow trig v(xfine.tsin) val=$&vhalf rise=1 targ v(xfine.ts[15]) val=$&vhalf rise=1
  set run = $curplot
  setplot const
  let line[0] = {{$run}}.tline_fast
  let line[1] = {{$run}}.tline_slow
  let x[0] = {{$run}}.vcf[0]
  let x[1] = {{$run}}.vcs[0]
  destroy $run

  * Stop once both lines are within the tolerance, or when an edge never arrived
  let residual = line - target
  let fast_ps = residual[0] * 1e12
  let slow_ps = residual[1] * 1e12
  let vcf_now = x[0]
  let vcs_now = x[1]
  echo "lock step $&step: VCF $&vcf_now V, VCS $&vcs_now V, residual $&fast_ps ps fast, $&slow_ps ps slow"
  if (line[0] le 0) + (line[1] le 0) gt 0
    echo "lock step $&step: an edge did not arrive"
    break
  end
  if (abs(residual[0]) le tolerance) * (abs(residual[1]) le tolerance) eq 1
    break
  end

  * Take a square-law step first, then secant steps on the speed error
  let speed = sqrt(target / line) - 1
  if step eq 1
    let guess = 0.45 + (x - 0.45) / (1 + speed)
  else
    let guess = x - speed * (x - x_prev) / (speed - speed_prev)
  end
  let x_prev = x
  let speed_prev = speed
  let vcf_next = guess[0]
  let vcs_next = guess[1]
  alterparam vcf = $&vcf_next
  alterparam vcs = $&vcs_next
  reset
end

echo "lock result vcf_v = $&vcf_now"
echo "lock result vcs_v = $&vcs_now"
echo "lock result fast_residual_ps = $&fast_ps"
echo "lock result slow_residual_ps = $&slow_ps"
echo "lock result steps = $&step"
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


def models():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise CannotRun(f"{path} is missing")
    return path


def write_deck(folder, netlist, dt_lsb, vcf, vcs):
    deck = folder / "convert.sp"
    deck.write_text(DECK.format(models=models(), netlist=netlist, vdd=VDD, vcf=vcf, vcs=vcs, dt_lsb=dt_lsb,
                                instance=instance(netlist), bits=" ".join(f"q{k}" for k in range(STAGES)),
                                indices=" ".join(str(k) for k in range(STAGES))))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def run_deck(folder, deck, marker, what):
    """Run one deck in its own folder on one thread; return ngspice's output."""
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    # Run and keep the log
    began = time.monotonic()
    returncode, text, expired = stream_ngspice(["ngspice", "-b", deck.name], folder, marker, TIMEOUT, environment)
    (folder / f"{deck.stem}.log").write_text(text)
    log(f"{what} ran in {time.monotonic() - began:.0f} s")

    # Fail on a hang, a crash or a complaint
    if expired:
        raise CannotRun(f"ngspice ran past {TIMEOUT} s for {what}; see {folder}")
    if returncode != 0:
        raise CannotRun(f"ngspice exited with {returncode} for {what}; see {folder}")
    trouble = [line for line in text.split("\n") if TROUBLE.search(line)]
    if trouble:
        raise CannotRun(f"ngspice reported {trouble[:3]} for {what}; see {folder}")
    return text


def run_point(folder, netlist, dt_lsb, vcf, vcs):
    """Run one conversion in its own folder on one thread; return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, netlist, dt_lsb, vcf, vcs)
    return run_deck(folder, deck, "code ", f"dT {dt_lsb} LSB")


def lock(folder, netlist):
    """Lock the block's own lines by a secant search on VCF and VCS; return the figures it printed."""
    if not shutil.which("ngspice"):
        raise CannotRun("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "lock.sp"
    vcf, vcs = replica_lock()
    deck.write_text(LOCK_DECK.format(models=models(), netlist=netlist, vdd=VDD, vcf=vcf, vcs=vcs,
                                     instance=instance(Path(netlist)), tolerance=LOCK_TOLERANCE_PS))
    (folder / ".spiceinit").write_text(SPICEINIT)
    figures = read_lock(run_deck(folder, deck, "lock ", "the lock search"))
    log(f"block lock: VCF {figures['vcf_v']:.5f} V, VCS {figures['vcs_v']:.5f} V, residuals "
        f"{figures['fast_residual_ps']:.3f} and {figures['slow_residual_ps']:.3f} ps after {figures['steps']:.0f} steps")
    return figures


def convert(folder, netlist, points=POINTS, vcf=None, vcs=None):
    """Run every point as its own ngspice process, side by side; return the code by dT."""
    if not shutil.which("ngspice"):
        raise CannotRun("ngspice is not on the PATH")
    if not Path(netlist).is_file():
        raise CannotRun(f"{netlist} is missing")
    log(f"converting dT {', '.join(map(str, points))} LSB on {Path(netlist).name} at tt, "
        f"VCF {vcf:.5f} V, VCS {vcs:.5f} V")

    # Start all runs, then wait for every one of them
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        runs = {point: pool.submit(run_point, Path(folder) / f"dt_{point}", Path(netlist), point, vcf, vcs)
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


@pytest.fixture(scope="module")
def block_lock(extracted_fine, tmp_path_factory):
    """The block's own lock, searched in the background while the replica-lock conversions run."""
    pool = ThreadPoolExecutor(max_workers=1)
    search = pool.submit(lock, tmp_path_factory.mktemp("lock"), extracted_fine)
    yield search
    pool.shutdown(wait=True)


# Conversion

def replica_lock():
    """VCF and VCS of the recorded replica lock."""
    if not LOCK_CASE.is_file():
        raise CannotRun(f"{LOCK_CASE} is missing")
    text = "\n".join(line for line in LOCK_CASE.read_text().splitlines() if not line.startswith("*"))
    figures = printed(text, ("vcf_v", "vcs_v"))
    return figures["vcf_v"], figures["vcs_v"]


def test_extracted_codes_at_replica_lock(tmp_path, extracted_fine, block_lock):
    vcf, vcs = replica_lock()
    codes = convert(tmp_path, extracted_fine, vcf=vcf, vcs=vcs)
    assert codes == EXPECTED, f"codes {codes}, expected {EXPECTED}"


def test_extracted_codes_at_block_lock(tmp_path, extracted_fine, block_lock):
    figures = block_lock.result()
    check_lock(figures, LOCK_TOLERANCE_PS)
    codes = convert(tmp_path, extracted_fine, vcf=figures["vcf_v"], vcs=figures["vcs_v"])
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


# Lock reader

def lock_output(**changes):
    figures = {"vcf_v": "0.9959", "vcs_v": "0.977", "fast_residual_ps": "0.4", "slow_residual_ps": "-0.3",
               "steps": "3"} | changes
    return "".join(f"lock result {name} = {value}\n" for name, value in figures.items() if value is not None)


def test_lock_reader_reads_its_figures():
    figures = read_lock(lock_output())
    assert figures["vcf_v"] == pytest.approx(0.9959) and figures["slow_residual_ps"] == pytest.approx(-0.3)


@pytest.mark.parametrize("name", ["vcs_v", "slow_residual_ps", "steps"])
def test_lock_reader_fails_on_a_missing_figure(name):
    with pytest.raises(ConvertError, match=name):
        read_lock(lock_output(**{name: None}))


@pytest.mark.parametrize("value", ["0.4ps", "nan", ""])
def test_lock_reader_fails_on_a_garbled_figure(value):
    with pytest.raises(ConvertError):
        read_lock(lock_output(fast_residual_ps=value))


@pytest.mark.parametrize("fast, slow, passed", [(0.99, -0.99, True), (1.01, 0.2, False), (0.2, -1.01, False),
                                                (-1.01, 0.2, False), (0.2, 1.01, False)])
def test_lock_tolerance_just_past_the_limit(fast, slow, passed):
    figures = read_lock(lock_output(fast_residual_ps=str(fast), slow_residual_ps=str(slow)))
    if passed:
        check_lock(figures, LOCK_TOLERANCE_PS)
    else:
        with pytest.raises(ConvertError, match="past the 1.0 ps tolerance"):
            check_lock(figures, LOCK_TOLERANCE_PS)
