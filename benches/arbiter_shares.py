#!/usr/bin/env python3
"""Offset shares of the arbiter's device roles."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import arbiter_shares as parts_of  # noqa: E402
from lilmatch import shares  # noqa: E402
from lilmatch.arbiter_shares import STATES, Copy  # noqa: E402
from lilmatch.cells import arbiter  # noqa: E402

SHIFT = 0.010              # V, gate shift of one role, applied with both signs
COPIES = 30
STEP = 1e-3                # V, gate step around each copy's bias for its g_m
CELLS = ("arbiter", "delay_cell", "line_bias")
MUTEX_NETS = ("ga", "gb", "gan", "gbn")

# Drivers, pulses and reads as in benches/arbiter_offset.sp
VC = 1.0
PIN_LOAD = "19f"
PULSES = "first=0.1n preset=100p first_width=1.4n second=2.8n second_width=3n edge=300p"
STOP_NS = 5.65
READ_FIRST_NS, READ_GRANT_NS, READ_SECOND_NS = 3.1, 4.9, 5.6
TIME_STEP_PS = 10
RELTOL = "1e-4"

# Search
# Keep the offset bench's 10 ps step. At 20 ps the same arbiter's offset moved by up to 0.26 ps
# between transients, which spread the sensitivities of the quiet roles by 0.013 ps/mV. Put eight
# arbiters in a transient: ngspice took 0.44 s per arbiter and run with eight and 0.64 s with
# sixteen, and a process costs about 1.5 s to load.
NOMINAL_WIDTH_PS = 3.2
NOMINAL_RESOLUTION_PS = 0.05
NOMINAL_STEPS = 16
RESOLUTION_PS = 0.2
FIRST_STEPS = 2
LATER_STEPS = 8
MAX_STEPS = 24
# Keep B's test edge within the window that the reads allow
SKEW_LIMIT_PS = 100
CHUNK = 8

TROUBLE = re.compile(r"^\s*(Error|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such (command|vector|variable)|"
                     r"Warning from checkvalid|Undefined parameter|failed!|Unable to open|can't find|not found", re.I | re.M)
MISMATCH = re.compile(r"(?im)^(\s*\.param\s+mc_mm_switch\s*=\s*)(\S+)")


def say(message):
    print(f"arbiter_shares: {message}", flush=True)


def fail(message):
    print(f"arbiter_shares: cannot measure: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
    if missing := [name for name in names if not os.environ.get(name)]:
        fail(f"{', '.join(missing)} not set; run this bench under signoff")
    netlist, header, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (netlist, header, folder):
        if not path.exists():
            fail(f"{path} does not exist")
    return netlist, header, folder, float(os.environ["SIGNOFF_VDD"])


def nominal_header(text):
    """The header with its mismatch switched off, and whether it drew mismatch."""
    found = MISMATCH.findall(text)
    if len(found) != 1 or found[0][1] not in ("0", "1"):
        raise shares.ShareError("the header sets MC_MM_SWITCH not exactly once to 0 or 1")
    return MISMATCH.sub(r"\g<1>0", text), found[0][1] == "1"


def probes(cell, classified, role_names):
    """One subcircuit for each role, with a gate shift source on that role alone."""
    text = []
    for name in role_names:
        text.append(shares.probe(cell, {name: classified[name]}, f"arbiter_shift_{name}",
                                 lambda role: "shift", defaults={"shift": 0}))
    return "\n".join(text)


def words(names, width=12):
    """Long lists of names, a few to a line."""
    return [" ".join(names[start:start + width]) for start in range(0, len(names), width)]


def deck(header, netlist, entries, steps, resolution, mid=None):
    """The arbiters of ENTRIES, (copy, bracket) pairs, each on its own pair of drivers, and their search.

    The search runs until every bracket is closed to RESOLUTION (ps) or for STEPS runs. With MID,
    the inner node of the A buffer, the nominal arbiters also give the slope of A where it switches.
    """
    count = len(entries)
    indices = " ".join(str(index) for index in range(count))
    nominal = {copy.state: index for index, (copy, _) in enumerate(entries) if copy.role is None}
    text = [
        "Offset sensitivity of each device role of the arbiter",
        "",
        "* Includes",
        f".include {header}",
        f".include {netlist}",
        ".include probes.spice",
        "",
        "* Options",
        f".option reltol={RELTOL}",
        ".option klu",
        "",
        "* Parameters",
        f".param vc={VC}",
        f".param {PULSES}",
        "",
        "* Sources",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vcontrol vc 0 {vc}",
        "va_first a_in a_test pulse(0 {vdd} {first} {edge} {edge} {first_width} 100n)",
        "va_test a_test 0 pulse(0 {vdd} {second} {edge} {edge} {second_width} 100n)",
        "vb_zero b_zero 0 pulse(0 {vdd} {first-preset} {edge} {edge} {first_width} 100n)",
        "vb_one b_one 0 pulse(0 {vdd} {first+preset} {edge} {edge} {first_width} 100n)",
        "",
        "* Bias",
        "* Scale the VP capacitor with the drivers, 1 nF for every eight as in the offset bench",
        "xbias vc vp vdd vss line_bias",
        f"cvp vp vss {count / 4:g}n",
    ]
    for index, (copy, _) in enumerate(entries):
        cell = "arbiter" if copy.role is None else f"arbiter_shift_{copy.role} shift={copy.sign * SHIFT:g}"
        text += ["", f"* Arbiter {index}: {copy.label}",
                 f"vb{index} b_in{index} b_{copy.state} "
                 "pulse(0 {vdd} {second} {edge} {edge} {second_width} 100n)",
                 f"xda{index} a_in a{index} vc vp vdd vss delay_cell",
                 f"xdb{index} b_in{index} b{index} vc vp vdd vss delay_cell",
                 f"cla{index} a{index} vss {PIN_LOAD}",
                 f"clb{index} b{index} vss {PIN_LOAD}",
                 f"xarb{index} a{index} b{index} q{index} vdd vss {cell}"]

    # Control
    saved = ["vdd"] + [f"{net}{index}" for index in range(count) for net in "abq"]
    saved += [f"xarb{index}.{net}" for index in range(count) for net in MUTEX_NETS]
    if mid:
        saved += [f"xarb{index}.{mid}" for index in nominal.values()]

    # Set vectors element by element, because compose reads "-1 -2" as one difference. Each vector
    # ends in a closed bracket of no arbiter, because ngspice cannot index a vector of one.
    def vector(name, values, padding=0):
        return "\n".join([f"let {name} = vector(size) * 0",
                          *(f"let {name}[{index}] = {value:.6g}"
                            for index, value in enumerate([*values, padding]) if value)])

    brackets = [bracket for _, bracket in entries]
    text += ["", ".control", "set num_threads=1", *(f"save {line}" for line in words(saved)), "",
             "* Set the search",
             "setplot const",
             f"let count = {count}",
             "let size = count + 1",
             f"let max_steps = {steps}",
             f"let resolution = {resolution * 1.000001:.6g}e-12",
             f"let limit = {SKEW_LIMIT_PS}e-12",
             f"let time_step = {TIME_STEP_PS}e-12",
             f"let stop_time = {STOP_NS}e-9",
             f"let read_first = {READ_FIRST_NS}e-9",
             f"let read_grant = {READ_GRANT_NS}e-9",
             f"let read_second = {READ_SECOND_NS}e-9",
             vector("group", [int(copy.state == "one") for copy, _ in entries]),
             vector("low", [bracket.low * 1e-12 for bracket in brackets]),
             vector("high", [bracket.high * 1e-12 for bracket in brackets]),
             vector("seen_low", [int(bracket.seen_low) for bracket in brackets], 1),
             vector("seen_high", [int(bracket.seen_high) for bracket in brackets], 1),
             vector("lead_low", [bracket.lead_low * 1e-12 for bracket in brackets]),
             vector("lead_high", [bracket.lead_high * 1e-12 for bracket in brackets]),
             vector("reach", [bracket.reach * 1e-12 for bracket in brackets]),
             "let bad = vector(size) * 0",
             "let late = vector(size) * 0",
             "let test_pulse = @vb0[pulse]",
             f"let hand_time = vector({len(STATES)}) * 0",
             f"let hand_slew = vector({len(STATES)}) * 0",
             f"let half_slew = vector({len(STATES)}) * 0",
             "let step = 0",
             "let closed = seen_low * seen_high * ((high - low) le resolution)",
             "let going = (mean(closed) lt 1) * (step lt max_steps)",
             "",
             "while going gt 0",
             "  let step = step + 1",
             "",
             "  * Test the middle of a closed bracket, else its unseen end, the low one first",
             "  let both = seen_low * seen_high",
             "  let probing = (seen_low + seen_high) eq 1",
             "  let fresh = (seen_low + seen_high) eq 0",
             "  let skew = both * (low + high) / 2 + probing * (seen_high * low + seen_low * high) + fresh * low",
             f"  foreach i {indices}",
             "    let shape = test_pulse",
             "    let shape[2] = test_pulse[2] + skew[$i]",
             "    alter @vb{$i}[pulse] = shape",
             "  end",
             "  tran 10p $&stop_time 0 $&time_step",
             "  let vhalf = v(vdd)[0] / 2",
             "  let pin_lead = vector(size) * 0",
             "  let q_first = vector(size) * 0",
             "  let q_second = vector(size) * 0",
             "  let grant_a = vector(size) * 0",
             "  let grant_b = vector(size) * 0",
             "  let leaning = vector(size) * 0",
             f"  foreach i {indices}",
             "    meas tran ta when v(a$i)=$&vhalf rise=2",
             "    meas tran tb when v(b$i)=$&vhalf rise=2",
             "    meas tran qa find v(q$i) at=$&read_first",
             "    meas tran qb find v(q$i) at=$&read_second",
             "    meas tran ga find v(xarb{$i}.ga) at=$&read_grant",
             "    meas tran gb find v(xarb{$i}.gb) at=$&read_grant",
             "    meas tran na find v(xarb{$i}.gan) at=$&read_grant",
             "    meas tran nb find v(xarb{$i}.gbn) at=$&read_grant",
             "    let pin_lead[$i] = tb - ta",
             "    let q_first[$i] = qa",
             "    let q_second[$i] = qb",
             "    let grant_a[$i] = ga",
             "    let grant_b[$i] = gb",
             "    let leaning[$i] = nb - na",
             "  end",
             f"  let hand_time = vector({len(STATES)})",
             f"  let hand_slew = vector({len(STATES)})",
             f"  let half_slew = vector({len(STATES)})"]
    if mid:
        text.append("  * Read the slope of A where the A buffer's inner node crosses VDD/2, and where A does")
        for position, state in enumerate(STATES):
            if state not in nominal:
                continue
            index = nominal[state]
            text += [f"  meas tran mid_time when v(xarb{index}.{mid})=$&vhalf fall=2",
                     f"  let a_slope = deriv(v(a{index}))",
                     "  meas tran a_slew find a_slope at=$&mid_time",
                     f"  meas tran a_time when v(a{index})=$&vhalf rise=2",
                     "  meas tran a_half_slew find a_slope at=$&a_time",
                     f"  let hand_time[{position}] = mid_time",
                     f"  let hand_slew[{position}] = a_slew",
                     f"  let half_slew[{position}] = a_half_slew"]
    text += ["  set run = $curplot",
             "  setplot const",
             "  let supply = {$run}.vdd[0]",
             "  let lead_now = {$run}.pin_lead",
             "  let first_q = {$run}.q_first / supply",
             "  let second_q = {$run}.q_second / supply",
             "  let grant_a = {$run}.grant_a / supply",
             "  let grant_b = {$run}.grant_b / supply",
             "  let leaning = {$run}.leaning",
             "  let hand_time = {$run}.hand_time",
             "  let hand_slew = {$run}.hand_slew",
             "  let half_slew = {$run}.half_slew",
             "  destroy $run",
             "",
             "  * Take each decision as the offset bench does, and count faults and unsettled grants",
             "  let preset_ok = group * (first_q gt 0.8) + (1 - group) * (first_q lt 0.2)",
             "  let settled = (grant_a gt 0.8) * (grant_b lt 0.2) + (grant_a lt 0.2) * (grant_b gt 0.8)",
             "  let latched = (second_q gt 0.8) + (second_q lt 0.2)",
             "  let follows = latched * ((grant_a gt 0.5) eq (second_q gt 0.5))",
             "  let won = settled * (second_q gt 0.5) + (1 - settled) * (leaning gt 0)",
             "  let bad = bad + (1 - preset_ok * (1 - settled * (1 - follows)))",
             "  let late = late + (1 - settled)",
             "",
             "  * Move the tested end, and push an unseen end out after a test that left it open",
             "  let high = won * skew + (1 - won) * high",
             "  let low = won * low + (1 - won) * skew",
             "  let lead_high = won * lead_now + (1 - won) * lead_high",
             "  let lead_low = won * lead_low + (1 - won) * lead_now",
             "  let seen_high = won + (1 - won) * seen_high",
             "  let seen_low = (1 - won) + won * seen_low",
             "  let reach = reach * (1 + 3 * probing)",
             "  let reach = reach - (reach gt 2 * limit) * (reach - 2 * limit)",
             "  let low = seen_low * low + (1 - seen_low) * (high - reach)",
             "  let high = seen_high * high + (1 - seen_high) * (low + reach)",
             "  let low = low + (low lt -limit) * (-limit - low)",
             "  let high = high - (high gt limit) * (high - limit)",
             "  let closed = seen_low * seen_high * ((high - low) le resolution)",
             "  let going = (mean(closed) lt 1) * (step lt max_steps)",
             "  let open_now = size - mean(closed) * size",
             "  echo \"step $&step: $&open_now of $&count brackets open\"",
             "end",
             "",
             "* Print each arbiter's bracket in ps",
             "let steps_run = step",
             f"foreach i {indices}",
             "  let low_ps = low[$i] * 1e12",
             "  let high_ps = high[$i] * 1e12",
             "  let low_seen = seen_low[$i]",
             "  let high_seen = seen_high[$i]",
             "  let lead_low_ps = lead_low[$i] * 1e12",
             "  let lead_high_ps = lead_high[$i] * 1e12",
             "  let reach_ps = reach[$i] * 1e12",
             "  let faults = bad[$i]",
             "  let unsettled = late[$i]",
             "  echo \"shares copy $i $&low_ps $&high_ps $&low_seen $&high_seen $&lead_low_ps $&lead_high_ps "
             "$&reach_ps $&faults $&unsettled $&steps_run\"",
             "end"]
    if mid:
        for position, state in enumerate(STATES):
            if state not in nominal:
                continue
            text += [f"let time_now = hand_time[{position}]",
                     f"let slew_now = hand_slew[{position}]",
                     f"let half_now = half_slew[{position}]",
                     f"echo \"shares hand {state} $&time_now $&slew_now $&half_now\""]
    return "\n".join(text + [".endc", ".end"]) + "\n"


def copy_groups(classified, roles):
    """Groups of roles whose copies are alike: model, finger count and size."""
    groups = {}
    for role in roles:
        fingers = classified[role.name]
        key = (role.model, role.polarity, role.body, fingers[0].width, fingers[0].length, len(fingers))
        groups.setdefault(key, []).append(role)
    return {members[0].name: members for members in groups.values()}


def copies_deck(header, groups, classified):
    """Copies of each group, each finger drawn as in the netlist, drain and gate near VDD/2."""
    lines = [
        "Copies of each device role of the arbiter, for its input-referred mismatch",
        "",
        "* Includes",
        f".include {header}",
        "",
        "* Sources",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vcopy_half chalf 0 {vdd/2}",
        "vcopy_step step 0 0",
        "ecopy_gate cg chalf step 0 1",
    ]
    for group, members in groups.items():
        role = members[0]
        supply = "vss" if role.polarity == "n" else "vdd"
        lines += ["", f"* Copies of {', '.join(member.name for member in members)}"]
        for index in range(COPIES):
            drain = f"cd_{group}_{index:02d}"
            lines.append(f"vcopy_{group}_{index:02d} chalf {drain} 0")
            for number, finger in enumerate(classified[role.name]):
                nets = {role.drain.lower(): drain, role.source.lower(): supply}
                lines.append(f"xcopy_{group}_{index:02d}_{number} {nets[finger.drain.lower()]} cg "
                             f"{nets[finger.source.lower()]} {role.body.lower()} {finger.model} {finger.parameters}")
    vectors = [f"vcopy_{group}_{index:02d}#branch" for group in groups for index in range(COPIES)]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vcopy_step {-STEP} {STEP} {STEP}", f"wrdata copies.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_copies(path, groups):
    """Each group's copies as three currents each, from one wrdata file."""
    try:
        return shares.read_copies(path, groups, COPIES)
    except shares.ShareError as error:
        fail(str(error))


def run(folder, deck_name, log_name):
    """Run one deck in FOLDER with one thread and return its log; a failed or troubled run fails."""
    with open(folder / log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = (folder / log_name).read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / log_name}")
    if trouble := [line.strip() for line in output.split("\n") if TROUBLE.search(line)]:
        fail(f"ngspice: {trouble[0]}; see {folder / log_name}")
    return output


class Search:
    """Runs of the transient deck, each on a few arbiters, numbered in the run folder."""

    def __init__(self, folder, header, netlist, mid):
        self.folder, self.header, self.netlist, self.mid = folder, header, netlist, mid
        self.runs = 0
        self.arbiter_steps = 0
        self.seconds = 0.0
        self.hand = {}
        self.late = 0

    def one(self, entries, steps, resolution, hand=False):
        self.runs += 1
        name = f"arbiters_{self.runs:02d}"
        (self.folder / f"{name}.sp").write_text(deck(self.header, self.netlist, entries, steps, resolution,
                                                      self.mid if hand else None))
        started = time.time()
        output = run(self.folder, f"{name}.sp", f"{name}.log")
        self.seconds += time.time() - started
        try:
            records = parts_of.read_records(output)
            brackets = parts_of.read_brackets(records, [bracket for _, bracket in entries])
        except shares.ShareError as error:
            fail(f"{name}: {error}")
        self.arbiter_steps += sum(bracket.steps - old.steps for bracket, (_, old) in zip(brackets, entries))
        if hand:
            self.hand.update({state: values for state in STATES if (values := records.get(("hand", state)))})
        say(f"{name}: {len(entries)} arbiters, {brackets[0].steps - entries[0][1].steps} runs, "
            f"{time.time() - started:.1f} s")
        return brackets

    def close(self, pending, resolution, first, hand=False):
        """Search until every bracket is closed or has had MAX_STEPS runs; carry open ones on together."""
        closed, steps = {}, first
        while pending:
            carried = []
            for part in parts_of.chunks(pending, CHUNK):
                room = min(steps, MAX_STEPS - max(bracket.steps for _, bracket in part))
                for (copy, _), bracket in zip(part, self.one(part, room, resolution, hand)):
                    if bracket.done(resolution) or bracket.steps >= MAX_STEPS:
                        closed[copy] = bracket
                        self.late += bracket.late
                    else:
                        carried.append((copy, bracket))
            pending, steps = carried, LATER_STEPS
        return closed


def mid_net(roles):
    """The inner node of the A buffer: the one channel net, other than the rails, of the roles on pin A."""
    nets = {net for role in roles if role.gate == "A" for net in (role.drain, role.source)} - {"VDD", "VSS"}
    if len(nets) != 1:
        raise shares.ShareError(f"the roles on pin A drive {sorted(nets)}, not one inner node")
    return nets.pop().lower()


def main():
    netlist, header, folder, _ = environment()
    started = time.time()

    # Find the roles in the extracted arbiter
    text = netlist.read_text()
    try:
        roles, parts = parts_of.roles(arbiter.circuit())
        cell = shares.read_subcircuit(text, "arbiter")
        classified = parts_of.match(cell, roles, parts)
        if missing := [name for name in CELLS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]:
            raise shares.ShareError(f"{netlist} does not define {', '.join(missing)}")
        nets = {net.lower() for finger in cell.fingers for net in (finger.drain, finger.gate, finger.source)}
        if missing := [net for net in MUTEX_NETS if net not in nets]:
            raise shares.ShareError(f"the extracted arbiter has no net {', '.join(missing)}")
        mid = mid_net(roles)
        nominal_text, sampled = nominal_header(header.read_text())
    except shares.ShareError as error:
        fail(str(error))
    # Search every role in a sample run; a corner without mismatch needs only the roles on pin A for the hand check
    names = [role.name for role in roles if sampled or role.gate == "A"]
    copies = parts_of.plan(names)
    say(f"{len(cell.fingers)} devices of arbiter under {len(roles)} roles, {len(copies)} arbiters to search")

    # Write the subcircuits and a header without mismatch, so that every arbiter differs only in its shift
    (folder / "header_nominal.spice").write_text(nominal_text)
    (folder / "probes.spice").write_text(probes(cell, classified, names))
    search = Search(folder, folder / "header_nominal.spice", netlist, mid)

    # Find the nominal offsets, then each role shifted up from Q = 0, then its other three arbiters
    # about the offsets that those predict. A good prediction closes a bracket in two runs.
    try:
        nominal_copies = [copy for copy in copies if copy.role is None]
        found = search.close([(copy, parts_of.start(0.0, NOMINAL_WIDTH_PS)) for copy in nominal_copies],
                             NOMINAL_RESOLUTION_PS, NOMINAL_STEPS, hand=True)
        nominal = parts_of.offsets(found, NOMINAL_RESOLUTION_PS)
        leads = {copy.state: value for copy, value in nominal.items()}
        skews = {copy.state: bracket.skew for copy, bracket in found.items()}
        leading = [copy for copy in copies if copy.sign > 0 and copy.state == "zero"]
        found = search.close([(copy, parts_of.start(skews["zero"], RESOLUTION_PS)) for copy in leading],
                             RESOLUTION_PS, FIRST_STEPS)
        lead = parts_of.offsets(found, RESOLUTION_PS)
        centres = {}
        for copy, value in lead.items():
            for (sign, state), centre in parts_of.predict(leads, skews, value).items():
                centres[Copy(copy.role, sign, state)] = centre
        following = [copy for copy in copies if copy in centres]
        found = search.close([(copy, parts_of.start(centres[copy], RESOLUTION_PS)) for copy in following],
                             RESOLUTION_PS, FIRST_STEPS)
        offsets = {**nominal, **lead, **parts_of.offsets(found, RESOLUTION_PS)}
        sensitivity, bend = parts_of.sensitivities(offsets, SHIFT)
        hand, half = {}, {}
        for state in STATES:
            values = search.hand.get(state)
            if values is None or len(values) != 3:
                raise shares.ShareError(f"ngspice printed no hand record for state {state}")
            total = sum(sensitivity[role.name, state] for role in roles if role.gate == "A")
            hand[state] = (parts_of.hand_ratio(total, values[1] * 1e-9), values[1] * 1e-9)
            half[state] = (parts_of.hand_ratio(total, values[2] * 1e-9), values[2] * 1e-9)
        worst_hand, _ = parts_of.worse_hand({state: ratio for state, (ratio, _) in hand.items()})
        worst_half, worst_half_state = parts_of.worse_hand({state: ratio for state, (ratio, _) in half.items()})
    except shares.ShareError as error:
        fail(str(error))
    say(f"{search.runs} ngspice runs, {search.arbiter_steps} arbiter transients, {search.seconds:.1f} s")

    # Print the sensitivities
    for copy, value in nominal.items():
        print(f"offset_{copy.state}_ps = {value:.4f}")
    for name in names:
        for state in STATES:
            print(f"{name}_{state}_ps_per_mv = {sensitivity[name, state]:.5f}")
    role, state = max(bend, key=lambda key: abs(bend[key]))
    say(f"largest bend {bend[role, state]:+.4f} ps, {role} from state {state}")
    print(f"bend_ps = {abs(bend[role, state]):.4f}")
    print(f"late_decisions = {search.late:d}")
    print(f"arbiter_transients = {search.arbiter_steps:d}")
    # Judge the slope of A at VDD/2, as the stage bench judges mid; the slope where the inner node
    # crosses VDD/2 comes late on A's flattening top and is printed beside it
    for state, (ratio, slew) in half.items():
        print(f"a_half_slew_{state}_mv_per_ps = {slew:.4f}")
        print(f"hand_ratio_{state} = {ratio:.4f}")
    say(f"hand ratio {worst_half:.4f} from state {worst_half_state} lies {parts_of.hand_window(worst_half)} "
        f"the window {parts_of.HAND_WINDOW[0]} to {parts_of.HAND_WINDOW[1]}")
    print(f"hand_ratio = {worst_half:.4f}")
    for state, (ratio, slew) in hand.items():
        print(f"a_inner_slew_{state}_mv_per_ps = {slew:.4f}")
        print(f"hand_ratio_inner_{state} = {ratio:.4f}")
    print(f"hand_ratio_inner = {worst_hand:.4f}")
    if not sampled:
        say(f"the header draws no mismatch, so no shares; done in {time.time() - started:.1f} s")
        return

    # Input-referred sigma of each role from copies under mismatch
    groups = copy_groups(classified, roles)
    (folder / "copies.sp").write_text(copies_deck(header, groups, classified))
    (folder / "copies.txt").unlink(missing_ok=True)
    run(folder, "copies.sp", "copies.log")
    currents = read_copies(folder / "copies.txt", groups)
    sigma_v = {}
    for group, members in groups.items():
        try:
            sigma, _, _ = shares.input_sigma(currents[group], STEP)
        except shares.ShareError as error:
            fail(f"copies of {group}: {error}")
        if sigma <= 0:
            fail(f"the copies of {group} show no mismatch")
        sigma_v.update({member.name: sigma for member in members})

    # Print the shares
    try:
        table = parts_of.share_table(sensitivity, sigma_v, parts)
    except shares.ShareError as error:
        fail(str(error))
    for name in names:
        print(f"{name}_sigma_v_mv = {sigma_v[name]:.4f}")
        for state in STATES:
            print(f"{name}_{state}_share_ps = {table['timing'][name, state]:.4f}")
    for group, (value, state) in table["group_share_ps"].items():
        for each in STATES:
            print(f"{group}_{each}_share_ps = {table['groups'][each][group]:.4f}")
        print(f"{group}_share_ps = {value:.4f}")
    for state in STATES:
        print(f"model_sigma_{state}_ps = {table['model'][state]:.4f}")
    value, state = table["model_sigma_ps"]
    say(f"model sigma from state {state}")
    print(f"model_sigma_ps = {value:.4f}")
    say(f"done in {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
