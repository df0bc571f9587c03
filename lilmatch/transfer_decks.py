"""Decks of the transfer and edges benches."""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from lilmatch import shares
from lilmatch.transfer import (INNER_NETS, LINES, STAGES, Crossings, TransferError, check_lock, context_loads,
                               read_results)

ROOT = Path(__file__).resolve().parents[1]
REPLICA = ROOT / "benches" / "replica.sp"
ARBITER_OFFSET = ROOT / "benches" / "arbiter_offset.sp"

# Control nets of the block as the dual DLL drives them: the charge pump's output resistance into
# the loop filter. Both are taken here until the DLL is drawn.
LOOP_FILTER = "20p"
PUMP_RESISTANCE = "100k"

# Pulses at the pins, from rest
PIN_START_NS = 0.5
PIN_EDGE_PS = 50
PULSE_WIDTH_NS = 2.5

# Block runs
# A 5 ps maximum step moved the slow less fast sums of the extracted block at tt by at most
# 0.05 ps against 10 ps, while each line's tap 15 moved by 0.9 ps
TIME_STEP_PS = 10
BLOCK_STOP_NS = 9.0
# Read Q once the pulses' falling edges have passed the taps and the latch holds the decision. At
# ss 1.7 V -40 C a lead near the balance left Q at 1.10 V 2.5 ns after the taps, at the rail by 3.8 ns.
READ_AFTER_NS = 4.0
READ_HIGH, READ_LOW = 0.8, 0.2

TROUBLE = re.compile(r"^\s*(Error|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"no such (command|vector|variable)|Warning from checkvalid|Undefined parameter|"
                     r"failed!|Unable to open|can't find|not found|out of interval", re.I | re.M)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


# Runs

def run(folder, deck_name, text, say=print):
    """Write DECK_NAME in FOLDER, run it with one thread, and return its log; a troubled run fails."""
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log_path = folder / f"{Path(deck_name).stem}.out"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    began = time.time()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    output = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise TransferError(f"ngspice exited with {done.returncode} on {deck_name}; see {log_path}")
    if trouble := [line.strip() for line in output.split("\n") if TROUBLE.search(line)]:
        raise TransferError(f"ngspice: {trouble[0]} on {deck_name}; see {log_path}")
    say(f"{deck_name} ran in {time.time() - began:.0f} s")
    return output


def printed(text, names):
    """The last value printed as 'NAME = VALUE' for each of NAMES."""
    found = {}
    for name, value in PRINTED.findall(text or ""):
        if name in names:
            found[name] = value
    lines = "\n".join(f"result {name} = {value}" for name, value in found.items())
    return read_results(lines, names)


def _replace(text, pattern, replacement, count, what):
    new, made = re.subn(pattern, replacement, text, flags=re.M)
    if made != count:
        raise TransferError(f"{what}: expected {count} lines to change, found {made}")
    return new


# Delay cell in the block's rows

def context_cell(netlist_text, loads):
    """The extracted delay cell with the block's extra wire on its inner nets, as delay_cell_ctx."""
    try:
        cell = shares.read_subcircuit(netlist_text, "delay_cell")
    except shares.ShareError as error:
        raise TransferError(str(error)) from None
    body = re.search(r"(?ims)^\.subckt\s+delay_cell\s.*?^\.ends\b[^\n]*", netlist_text)
    if not body or not cell.fingers:
        raise TransferError("the netlist holds no delay_cell to copy")
    lines = body.group(0).split("\n")
    lines[0] = re.sub(r"(?i)^\.subckt\s+delay_cell", ".subckt delay_cell_ctx", lines[0])
    extra = [f"cctx_{net} {net} VSS {loads.inner[net]:.4e}" for net in INNER_NETS]
    return "\n".join(["* Extracted delay cell with the block's extra wire on its inner nets",
                      *lines[:-1], *extra, ".ends delay_cell_ctx", ""])


# Lock

LOCK_FIGURES = ("fast_residual_ps", "slow_residual_ps", "vcf_v", "vcs_v", "steps", "fast_stage_ps", "slow_stage_ps")


def lock_deck(header, netlist, context, loads):
    """The replica bench's deck with the block's own tap load on each stage."""
    text = REPLICA.read_text()
    text = _replace(text, r"^\* Includes\n", f"* Includes\n.include {header}\n.include {netlist}\n.include {context}\n",
                    1, "replica includes")
    text = _replace(text, r"^(\.option reltol=\S+)$", r"\1\n.option klu", 1, "replica options")
    text = _replace(text, r"^\.param vdd=\S+\n", "", 1, "replica supply")
    text = _replace(text, r"^(x[fs](?:in|out|\d+) \S+ \S+ \S+ \S+ vdd vss) delay_cell$", r"\1 delay_cell_ctx",
                    2 * (STAGES + 2), "replica delay cells")
    taps = ["* Tap wire of the block beyond each tap_buffer's own"]
    for line in LINES:
        letter = line[0]
        taps.append(f"c{letter}in {letter}_in vss {loads.dummy[line]:.4e}")
        taps += [f"c{letter}tap{stage} t{letter}{stage} vss {value:.4e}"
                 for stage, value in enumerate(loads.taps[line])]
    return _replace(text, r"^\* Control\n", "\n".join(taps) + "\n\n* Control\n", 1, "replica control")


def read_lock(text):
    return printed(text, LOCK_FIGURES)


# Arbiter offsets

OFFSET_FIGURES = ("offset_ps", "hysteresis_ps", "bad_decisions", "unbracketed")


def offset_deck(header, netlist, lock, loads):
    """The arbiter offset bench's deck with A driven on VCS and B on VCF at the lock, and the taps' wire."""
    text = ARBITER_OFFSET.read_text()
    text = _replace(text, r"^\* Includes\n", f"* Includes\n.include {header}\n.include {netlist}\n", 1,
                    "offset includes")
    text = _replace(text, r"^(\.option reltol=\S+)$", r"\1\n.option klu", 1, "offset options")
    text = _replace(text, r"^\.param vdd=\S+\n", "", 1, "offset supply")
    text = _replace(text, r"^\.param vc=\S+$", f".param vcf={lock['vcf_v']:.6f} vcs={lock['vcs_v']:.6f}", 1,
                    "offset control voltage")
    text = _replace(text, r"^vcontrol vc 0 \{vc\}$", "vcontrol_fast vcf 0 {vcf}\nvcontrol_slow vcs 0 {vcs}", 1,
                    "offset control source")

    # Start B's test pulses later by the slow stage's extra delay, so that the search brackets the
    # offset even when the lock left the lines far apart
    centre = lock["slow_stage_ps"] - lock["fast_stage_ps"]
    text = _replace(text, r"^(vb\d+ b_in\d+ b_\w+ pulse\(0 \{vdd\}) \{second\} ", rf"\1 {{second+{centre * 1e-12:.6e}}} ", 4,
                    "offset B test pulses")
    text = _replace(text, r"^xbias vc vp vdd vss line_bias\ncvp vp vss (\S+)$",
                    r"xbias_fast vcf vpf vdd vss line_bias\ncvpf vpf vss \1\n"
                    r"xbias_slow vcs vps vdd vss line_bias\ncvps vps vss \1", 1, "offset bias")
    text = _replace(text, r"^(xda\d+ a_in a\d+) vc vp ", r"\1 vcs vps ", 4, "offset A drivers")
    text = _replace(text, r"^(xdb\d+ b_in\d+ b\d+) vc vp ", r"\1 vcf vpf ", 4, "offset B drivers")
    text = _replace(text, r"^(cla\d+ a\d+ vss) (\S+)$", _added(loads.pins["slow"]), 4, "offset A loads")
    return _replace(text, r"^(clb\d+ b\d+ vss) (\S+)$", _added(loads.pins["fast"]), 4, "offset B loads")


def _added(extra):
    """A replacement that adds EXTRA (F) to a capacitor line's value."""
    def replace(match):
        return f"{match[1]} {shares.number(match[2]) + extra:.4e}"
    return replace


def read_offsets(text):
    """The arbiters' offsets from Q = 0 and from Q = 1 (ps); a failed search fails."""
    values = printed(text, OFFSET_FIGURES)
    if values["bad_decisions"] or values["unbracketed"]:
        raise TransferError(f"the offset search had {values['bad_decisions']:g} faulty decisions and "
                            f"{values['unbracketed']:g} open brackets")
    mean, hysteresis = values["offset_ps"], values["hysteresis_ps"]
    return {"zero": mean + hysteresis / 2, "one": mean - hysteresis / 2}


# Block runs

@dataclass(frozen=True)
class BlockRun:
    """One transient of the block: STOP DT_PS after START, the arbiters in STATES, stopped at STOP_NS."""

    name: str
    dt_ps: float
    stop_ns: float
    states: tuple = (0,) * STAGES      # Q before the run, by arbiter
    reads: tuple = ()                  # (arbiter, time in ns) of each Q to read
    crossings: bool = True             # print every tap crossing
    taps: tuple = ()                   # stages whose two tap crossings to print


def block_instance(netlist_text):
    """The vdl_fine instance, wired by port name, and a check that its latch nets can be preset."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(r"(?im)^\.subckt\s+vdl_fine\s+(.*)$", text)
    if not found:
        raise TransferError("the netlist has no subcircuit vdl_fine")
    nets = {"START": "start", "STOP": "stop", "VCS": "vcs", "VCF": "vcf", "VDD": "vdd", "VSS": "0"}
    nets |= {f"Q[{k}]": f"q{k}" for k in range(STAGES)}
    ports = found.group(1).split()
    if sorted(port.upper() for port in ports) != sorted(nets):
        raise TransferError(f"vdl_fine has ports {ports}, not {sorted(nets)}")
    body = text[found.start():]
    for stage in range(STAGES):
        for net in (f"xxa{stage}_held", f"xxa{stage}_held_n"):
            if not re.search(rf"\s{re.escape(net)}(\s|$)", body):
                raise TransferError(f"the extracted block has no latch net {net} to preset")
    return "xfine " + " ".join(nets[port.upper()] for port in ports) + " vdl_fine"


def block_deck(header, netlist, instance, lock, runs):
    """Every run of RUNS on the extracted block, in one ngspice process."""
    text = [
        "Transients of the extracted fine stage from rest",
        "",
        "* Includes",
        f".include {header}",
        f".include {netlist}",
        "",
        "* Options",
        ".option reltol=1e-4",
        ".option klu",
        "",
        "* Parameters",
        f".param vcf={lock['vcf_v']:.6f} vcs={lock['vcs_v']:.6f} dt=0",
        f".param {' '.join(f'hold{stage}=0' for stage in range(STAGES))}",
        "",
        "* Sources",
        "vsupply vdd 0 {vdd}",
        "vfast_control vcf_pump 0 {vcf}",
        "vslow_control vcs_pump 0 {vcs}",
        f"vstart start 0 pulse(0 {{vdd}} {PIN_START_NS}n {PIN_EDGE_PS}p {PIN_EDGE_PS}p {PULSE_WIDTH_NS}n 100n)",
        f"vstop stop 0 pulse(0 {{vdd}} {{{PIN_START_NS}n+dt}} {PIN_EDGE_PS}p {PIN_EDGE_PS}p {PULSE_WIDTH_NS}n 100n)",
        "",
        "* Loop filters",
        f"rfast_pump vcf_pump vcf {PUMP_RESISTANCE}",
        f"cfast_filter vcf 0 {LOOP_FILTER}",
        f"rslow_pump vcs_pump vcs {PUMP_RESISTANCE}",
        f"cslow_filter vcs 0 {LOOP_FILTER}",
        "",
        "* Device under test",
        instance,
        "",
        "* Latch states before the conversion",
        *(f".ic v(xfine.xxa{stage}_held)={{hold{stage}*vdd}} v(xfine.xxa{stage}_held_n)={{vdd-hold{stage}*vdd}}"
          for stage in range(STAGES)),
        "",
        ".control",
        "set num_threads=1",
        "save start stop vdd " + " ".join(f"q{k}" for k in range(STAGES)),
        "save " + " ".join(f"xfine.t{line[0]}[{stage}]" for line in LINES for stage in range(STAGES)),
    ]
    for index, block_run in enumerate(runs):
        text += ["", f"* Run {block_run.name}: STOP {block_run.dt_ps:.3f} ps after START"]
        text.append(f"alterparam dt={block_run.dt_ps * 1e-12:.6e}")
        text += [f"alterparam hold{stage}={state}" for stage, state in enumerate(block_run.states)]
        text.append("reset")
        text.append(f"tran 2p {block_run.stop_ns:.4f}n 0 {TIME_STEP_PS}p")
        text.append("let vhalf = v(vdd)[0] / 2")
        measured = []
        if block_run.crossings:
            text += [f"meas tran {block_run.name}_start when v(start)=$&vhalf rise=1",
                     f"meas tran {block_run.name}_stop when v(stop)=$&vhalf rise=1"]
            measured += [f"{block_run.name}_start", f"{block_run.name}_stop"]
            for line in LINES:
                for stage in range(STAGES):
                    name = f"{block_run.name}_{line}_{stage}"
                    text.append(f"meas tran {name} when v(xfine.t{line[0]}[{stage}])=$&vhalf rise=1")
                    measured.append(name)
        for stage in block_run.taps:
            for line in LINES:
                name = f"{block_run.name}_tap_{line}_{stage}"
                text.append(f"meas tran {name} when v(xfine.t{line[0]}[{stage}])=$&vhalf rise=1")
                measured.append(name)
        for stage, at_ns in block_run.reads:
            name = f"{block_run.name}_q{stage}"
            text.append(f"meas tran {name} find v(q{stage}) at={at_ns:.4f}n")
            measured.append(name)
        text += [f"echo \"result {name} = $&{name}\"" for name in measured]
        text.append("destroy all")
    text += [".endc", ".end", ""]
    return "\n".join(text)


def read_bit(text, name, vdd):
    """Q of one read, 1 or 0; a level between the rails is an undecided arbiter and fails."""
    level = read_results(text, [name])[name]
    if level > READ_HIGH * vdd:
        return 1
    if level < READ_LOW * vdd:
        return 0
    raise TransferError(f"{name} reads {level:.3f} V, between the rails, so its arbiter had not decided")


# Method A

@dataclass(frozen=True)
class MethodA:
    """Lock, arbiter offsets and the block's crossings at one corner."""

    loads: object
    lock: dict
    offsets: dict
    crossings: object
    instance: str


def method_a(folder, header, netlist, say=print):
    """Lock the replicas, find the arbiters' offsets and run the block once with START and STOP together."""
    folder, netlist = Path(folder), Path(netlist)
    text = netlist.read_text(errors="replace")
    loads = context_loads(text)
    say(f"block wire beyond the cells: taps {min(loads.taps['fast']) * 1e15:.2f} to {max(loads.taps['fast']) * 1e15:.2f} "
        f"(fast) and {min(loads.taps['slow']) * 1e15:.2f} to {max(loads.taps['slow']) * 1e15:.2f} fF (slow), "
        f"arbiter pins {loads.pins['fast'] * 1e15:.2f} and {loads.pins['slow'] * 1e15:.2f} fF (means), "
        f"mid {loads.inner['mid'] * 1e15:.2f} fF")

    # Lock the replicas
    (folder / "context.spice").write_text(context_cell(text, loads))
    lock = read_lock(run(folder, "lock.sp", lock_deck(header, netlist, folder / "context.spice", loads), say))
    say(f"lock: VCF {lock['vcf_v']:.5f} V, VCS {lock['vcs_v']:.5f} V, residuals {lock['fast_residual_ps']:.3f} "
        f"and {lock['slow_residual_ps']:.3f} ps after {lock['steps']:.0f} steps")
    check_lock(lock)

    # Find the offsets from both states
    offsets = read_offsets(run(folder, "offsets.sp", offset_deck(header, netlist, lock, loads), say))
    say(f"arbiter offsets: {offsets['zero']:.3f} ps from Q = 0, {offsets['one']:.3f} ps from Q = 1")

    # Run the block with no decision to make
    instance = block_instance(text)
    output = run(folder, "block_a.sp", block_deck(header, netlist, instance, lock,
                                                   [BlockRun("a", 0.0, BLOCK_STOP_NS)]), say)
    crossings = Crossings.read(output, "a_")
    say(f"block: fast stages {crossings.block_error('fast'):+.3f} ps and slow stages "
        f"{crossings.block_error('slow'):+.3f} ps against their locked delays")
    return MethodA(loads, lock, offsets, crossings, instance)
