#!/usr/bin/env python3
"""Stage-delay sigma shares of the delay cell."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import shares  # noqa: E402
from lilmatch.cells import delay_cell  # noqa: E402

# Control voltages of the two lines at the tt lock (V)
LINES = {"fast": 0.969, "slow": 0.953}
SHIFT = 0.010              # V, gate shift of one role, applied with both signs
COPIES = 30
STEP = 1e-3                # V, gate step around each copy's bias for its g_m
PULSE_NS = 2.0
STOP_NS = 3.3
# Halving a 6 ps maximum step moved no probed-stage delay by more than 0.052 ps at tt, under a
# tenth of the 0.6 ps starving rows; halving 7 ps moved one by 0.152 ps
TIME_STEP = "6p"
PROBE = "delay_cell_probe"
CELLS = ("delay_cell", "line_bias", "tap_buffer")

TROUBLE = re.compile(r"^\s*(Error|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such (command|vector|variable)|"
                     r"Warning from checkvalid|Undefined parameter|failed!|Unable to open|can't find|not found", re.I | re.M)
RECORD = re.compile(rf"^shares (\w+) (\w+) (\w+)((?: +{shares.NUMBER.pattern})+)\s*$", re.M)


def say(message):
    print(f"stage_shares: {message}", flush=True)


def fail(message):
    print(f"stage_shares: cannot measure: {message}", file=sys.stderr, flush=True)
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


def copy_groups(classified, roles):
    """Groups of roles whose copies are alike: polarity, bias class and finger sizes."""
    groups = {}
    for role in roles:
        fingers = classified[role.name]
        key = (role.polarity, role.bias, fingers[0].width, fingers[0].length, len(fingers))
        groups.setdefault(key, []).append(role)
    return {members[0].name.lower(): members for members in groups.values()}


def copies_deck(header, groups, classified):
    """A second circuit: the copies of each group, each finger drawn as in the netlist, with a zero-volt source on its drain."""
    lines = [
        "Copies of each device role of the delay cell, for its input-referred mismatch",
        "",
        "* Includes",
        f".include {header}",
        "",
        "* Parameters",
        "* Set the starving gates from the line under test before each run",
        ".param vn_gate=0 vp_gate=0",
        "",
        "* Sources",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vcopy_half chalf 0 {vdd/2}",
        "vcopy_step step 0 0",
        "ecopy_follower cgf chalf step 0 1",
        "vcopy_n cgn_bias 0 {vn_gate}",
        "ecopy_n cgn cgn_bias step 0 1",
        "vcopy_p cgp_bias 0 {vp_gate}",
        "ecopy_p cgp cgp_bias step 0 1",
    ]
    for group, members in groups.items():
        role = members[0]
        supply = "vss" if role.polarity == "n" else "vdd"
        gate = "cgf" if role.bias == "follower" else f"cg{role.polarity}"
        lines += ["", f"* Copies of {', '.join(member.name for member in members)}"]
        for index in range(COPIES):
            drain = f"cd_{group}_{index:02d}"
            lines.append(f"vcopy_{group}_{index:02d} chalf {drain} 0")
            for number, finger in enumerate(classified[role.name]):
                nets = {role.drain.lower(): drain, role.source.lower(): supply}
                lines.append(f"xcopy_{group}_{index:02d}_{number} {nets[finger.drain.lower()]} {gate} "
                             f"{nets[finger.source.lower()]} {role.body.lower()} {finger.model} {finger.parameters}")
    return "\n".join(lines + [".end"]) + "\n"


def line_instances(prefix, control):
    """One short line: bias, input dummy, stage before, probed stage, stage after, output dummy."""
    bias = f"vp{prefix}"
    nets = ["edge", *(f"{prefix}{tap}" for tap in "abcde")]
    cells = ("in", "before", "probe", "after", "out")
    lines = [f"x{prefix}bias {control} {bias} vdd vss line_bias"]
    for index, cell in enumerate(cells):
        name = PROBE if cell == "probe" else "delay_cell"
        lines.append(f"x{prefix}{cell} {nets[index]} {nets[index + 1]} {control} {bias} vdd vss {name}")
    for tap in "bcd":
        lines.append(f"xb{prefix}{tap} {prefix}{tap} b{prefix}{tap} vdd vss tap_buffer")
    return lines


def measures(label, half):
    """Measure both edges of each probed stage and print them as one record."""
    lines = [f"tran 10p {STOP_NS}n 0 {TIME_STEP}"]
    for prefix, line in (("f", "fast"), ("s", "slow")):
        lines += [f"meas tran rise_{line} trig v({prefix}b) val={half} rise=1 targ v({prefix}c) val={half} rise=1",
                  f"meas tran fall_{line} trig v({prefix}b) val={half} fall=1 targ v({prefix}c) val={half} fall=1"]
    return lines + [f'echo "shares delay {label} $&rise_fast $&fall_fast $&rise_slow $&fall_slow"']


def deck(header, netlist, vdd, roles, vectors):
    half = f"{vdd / 2:.6g}"
    parameters = " ".join(f"shift_{role.name.lower()}=0" for role in roles)
    text = [
        "Stage-delay sensitivity of each device role of the delay cell, and mismatch of its copies",
        "",
        "* Includes",
        f".include {header}",
        f".include {netlist}",
        ".include probe.spice",
        "",
        "* Options",
        "* Tighten reltol as the replica bench does",
        ".option reltol=1e-4",
        "",
        "* Parameters",
        " ".join([".param", *(f"vc{line[0]}={volts}" for line, volts in LINES.items())]),
        f".param {parameters}",
        "",
        "* Sources",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vfast_control vcf 0 {vcf}",
        "vslow_control vcs 0 {vcs}",
        f"vedge edge 0 pulse(0 {{vdd}} 100p 50p 50p {PULSE_NS}n 10n)",
        "",
        "* Device under test",
        *line_instances("f", "vcf"),
        *line_instances("s", "vcs"),
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Run the lines without shifts, and read each line's VP and the slew of mid at VDD/2",
        "save fb fc sb sc vpf vps xfprobe.mid xsprobe.mid",
        *measures("nominal first", half),
        "let vp_fast_now = vpf[0]",
        "let vp_slow_now = vps[0]",
        "set vp_fast = $&vp_fast_now",
        "set vp_slow = $&vp_slow_now",
    ]
    for prefix, line in (("f", "fast"), ("s", "slow")):
        text += [f"meas tran mid_fall_{line} when v(x{prefix}probe.mid)={half} fall=1",
                 f"meas tran mid_rise_{line} when v(x{prefix}probe.mid)={half} rise=1",
                 f"let slope_{line} = deriv(v(x{prefix}probe.mid))",
                 f"meas tran slew_fall_{line} find slope_{line} at=$&mid_fall_{line}",
                 f"meas tran slew_rise_{line} find slope_{line} at=$&mid_rise_{line}"]
    text += ['echo "shares slew mid both $&slew_fall_fast $&slew_rise_fast $&slew_fall_slow $&slew_rise_slow"',
             'echo "shares bias vp both $vp_fast $vp_slow"',
             "destroy all"]

    # Shift each role both ways
    for role in roles:
        parameter = f"shift_{role.name.lower()}"
        for sign, volts in (("plus", SHIFT), ("minus", -SHIFT)):
            text += ["", f"alterparam {parameter}={volts}", "reset",
                     *measures(f"{role.name.lower()} {sign}", half), "destroy all"]
        text.append(f"alterparam {parameter}=0")

    # Repeat the first run
    text += ["", "* Repeat the first run for the change within one sample", "reset",
             *measures("nominal again", half), "destroy all"]

    # Copies in a circuit of their own, so that the transients do not carry them
    text += ["", "* Step the gates of the copies at each line's gate voltages", "source copies.sp",
             "set wr_singlescale", "set wr_vecnames"]
    for line, volts in LINES.items():
        text += [f"alterparam vn_gate={volts}", f"alterparam vp_gate=$vp_{line}", "reset",
                 f"dc vcopy_step {-STEP} {STEP} {STEP}", f"wrdata copies_{line}.txt {' '.join(vectors)}", "destroy all"]
    return "\n".join(text + [".endc", ".end"]) + "\n"


def read_copies(path, groups):
    """Each group's copies as three currents each, from one wrdata file."""
    try:
        return shares.read_copies(path, groups, COPIES)
    except shares.ShareError as error:
        fail(str(error))


def main():
    netlist, header, folder, vdd = environment()
    started = time.time()

    # Find the roles in the extracted cell
    text = netlist.read_text()
    try:
        roles = shares.roles(delay_cell.circuit())
        cell = shares.read_subcircuit(text, "delay_cell")
        if missing := [name for name in CELLS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]:
            raise shares.ShareError(f"{netlist} does not define {', '.join(missing)}")
        classified = shares.classify(cell, roles)
        probe = shares.probe(cell, classified, PROBE, lambda role: f"shift_{role.lower()}")
    except shares.ShareError as error:
        fail(str(error))
    say(f"{len(cell.fingers)} devices of delay_cell under {len(roles)} roles")
    if not re.search(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*1\b", header.read_text()):
        fail("the header draws no mismatch; the rows run with samples")

    # Write and run the deck
    groups = copy_groups(classified, roles)
    vectors = [f"vcopy_{group}_{index:02d}#branch" for group in groups for index in range(COPIES)]
    (folder / "probe.spice").write_text(f"* {PROBE}: delay_cell with a gate shift on each role\n{probe}")
    (folder / "copies.sp").write_text(copies_deck(header, groups, classified))
    (folder / "shares.sp").write_text(deck(header, netlist, vdd, roles, vectors))
    for name in ("copies_fast.txt", "copies_slow.txt"):
        (folder / name).unlink(missing_ok=True)
    say(f"running ngspice on {len(groups)} copy groups of {COPIES} and {2 * len(roles) + 2} transients")
    with open(folder / "shares.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "shares.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "shares.log").read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / 'shares.log'}")
    if trouble := [line.strip() for line in output.split("\n") if TROUBLE.search(line)]:
        fail(f"ngspice: {trouble[0]}; see {folder / 'shares.log'}")
    say(f"ngspice took {time.time() - started:.1f} s")

    # Read the records
    records = {}
    for kind, first, second, numbers in RECORD.findall(output):
        records[(kind, first, second)] = [float(value) for value in numbers.split()]
    labels = [("delay", "nominal", "first"), ("delay", "nominal", "again"), ("slew", "mid", "both"), ("bias", "vp", "both")]
    labels += [("delay", role.name.lower(), sign) for role in roles for sign in ("plus", "minus")]
    if missing := [" ".join(label) for label in labels if label not in records]:
        fail(f"ngspice printed no record for {missing[0]}")
    if len(records["slew", "mid", "both"]) != 4 or len(records["bias", "vp", "both"]) != 2:
        fail("ngspice printed no record of the mid slews or of VP")
    for key, values in records.items():
        if key[0] == "delay" and (len(values) != 4 or not all(0 < value < STOP_NS * 1e-9 for value in values)):
            fail(f"the delays of {' '.join(key[1:])} are {values}")

    # Input-referred sigma of each role at each line's bias
    sigma_v, gains, currents = {}, {}, {}
    for line in LINES:
        currents[line] = read_copies(folder / f"copies_{line}.txt", groups)
        sigma_v[line] = {}
        for group, members in groups.items():
            try:
                sigma, gain, current = shares.input_sigma(currents[line][group], STEP)
            except shares.ShareError as error:
                fail(f"copies of {group} at the {line} line: {error}")
            if sigma <= 0:
                fail(f"the copies of {group} show no mismatch; the rows run with samples")
            for member in members:
                sigma_v[line][member.name] = sigma
                gains[line, member.name] = (gain, current)

    # Check that the follower copies, whose bias is the same for both lines, kept their mismatch across the reset
    for group, members in groups.items():
        if members[0].bias == "follower" and currents["fast"][group] != currents["slow"][group]:
            fail(f"the copies of {group} changed between the two runs, so the sample's mismatch was drawn again")

    # Sensitivities and shares of each line
    columns = {"fast": (0, 1), "slow": (2, 3)}
    results, sensitivity = {}, {}
    for line, (rise, fall) in columns.items():
        sensitivity[line] = {}
        for role in roles:
            plus, minus = records["delay", role.name.lower(), "plus"], records["delay", role.name.lower(), "minus"]
            for edge, column in (("rise", rise), ("fall", fall)):
                sensitivity[line][role.name, edge] = (plus[column] - minus[column]) * 1e12 / (2 * SHIFT * 1e3)
        try:
            results[line] = shares.shares(sensitivity[line], sigma_v[line])
        except shares.ShareError as error:
            fail(f"{line} line: {error}")
    worst = shares.worst_line(results)

    # Print the figures
    for part in ("follower_share_ps", "starve_n_share_ps", "starve_p_share_ps", "model_sigma_ps"):
        value, line, edge = worst[part]
        say(f"{part} from the {edge} edge of the {line} line")
        print(f"{part} = {value:.4f}")
    for line, (rise, fall) in columns.items():
        first = records["delay", "nominal", "first"]
        print(f"stage_rise_{line}_ps = {first[rise] * 1e12:.3f}")
        print(f"stage_fall_{line}_ps = {first[fall] * 1e12:.3f}")
        for edge, values in results[line]["edges"].items():
            for part, value in values.items():
                print(f"{line}_{edge}_{part}_ps = {value:.4f}")
        for role in roles:
            name = role.name.lower()
            gain, current = gains[line, role.name]
            print(f"{name}_{line}_sigma_v_mv = {sigma_v[line][role.name]:.4f}")
            print(f"{name}_{line}_gm_us = {gain * 1e6:.3f}")
            print(f"{name}_{line}_id_ua = {current * 1e6:.3f}")
            for edge in ("rise", "fall"):
                print(f"{name}_{line}_{edge}_ps_per_mv = {sensitivity[line][role.name, edge]:.5f}")
                print(f"{name}_{line}_{edge}_ps = {results[line]['timing'][role.name, edge]:.4f}")
    for line, volts in zip(LINES, records["bias", "vp", "both"]):
        print(f"vp_{line}_v = {volts:.4f}")
    repeat = max(abs(a - b) for a, b in zip(records["delay", "nominal", "first"], records["delay", "nominal", "again"]))
    print(f"repeat_ps = {repeat * 1e12:.4f}")

    # Compare the followers on mid with one over the slew of mid at VDD/2
    slew_fall_fast, slew_rise_fast, _, _ = records["slew", "mid", "both"]
    if min(abs(slew_fall_fast), abs(slew_rise_fast)) <= 0:
        fail("mid shows no slew at VDD/2")
    hand_rise = 1e9 / abs(slew_fall_fast)
    hand_fall = 1e9 / abs(slew_rise_fast)
    print(f"mid_slew_fall_fast_mv_per_ps = {abs(slew_fall_fast) * 1e-9:.4f}")
    print(f"mid_slew_rise_fast_mv_per_ps = {abs(slew_rise_fast) * 1e-9:.4f}")
    print(f"hand_ratio_mp2_rise = {abs(sensitivity['fast']['MP2', 'rise']) / hand_rise:.4f}")
    print(f"hand_ratio_mn2_fall = {abs(sensitivity['fast']['MN2', 'fall']) / hand_fall:.4f}")
    say(f"done in {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
