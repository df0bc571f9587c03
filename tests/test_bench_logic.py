"""Figure logic of the bench decks on stand-in cells."""

import math
import os
import re
import shutil
import statistics
import subprocess
import time
import tomllib
from dataclasses import dataclass

import pytest

from conftest import ROOT, log

CASES = ROOT / "tests/cases"
CONFIG = ROOT / "signoff/vdl_fine.toml"
TIMER = "bench_standin_cells.spice"

# Delay bench targets and line (ps, V)
T_FAST = 390.625
T_SLOW = 415.039
SLOW_END = 1.2 * T_SLOW
TOP = 1.5
GRID = [round(0.1 * step, 1) for step in range(3, 16)]
VDD = 1.8
WIDTHS_NS = (2.05, 3.55)

# A delay longer than any bench window, so that the edge never comes
NEVER_PS = 50000

# Start ngspice as signoff does
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\b.*failed!)", re.I)
TROUBLE = re.compile(r"^\s*(error|fatal|warning)\b|simulation\(s\) aborted|timestep too small|no such command|"
                     r"undefined parameter|unable to open|too (few|many) parameters|unknown subckt", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CannotRun(RuntimeError):
    """A tool, file, row or figure is missing, or the deck did not run through."""


def signoff_config():
    config = tomllib.loads(CONFIG.read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text())
    return config["bench"], config["spec"] + locked.get("spec", [])


def may_fail(bench):
    found = [entry for entry in signoff_config()[0] if entry["name"] == bench]
    if len(found) != 1:
        raise CannotRun(f"no single bench {bench} in {CONFIG}")
    return {name.lower() for name in found[0].get("may_fail", [])}


def row(bench, figure):
    found = [entry for entry in signoff_config()[1] if entry.get("figure") == f"{bench}.{figure}"]
    if len(found) != 1:
        raise CannotRun(f"no single row for {bench}.{figure} in {CONFIG}")
    return found[0].get("min", -math.inf), found[0].get("max", math.inf)


@dataclass
class Run:
    bench: str
    text: str
    figures: dict
    trouble: list
    failed: list

    def figure(self, name):
        """Return a figure of a run that went through, or raise CannotRun."""
        if self.trouble or self.failed:
            raise CannotRun(f"{self.bench} did not run through: {self.trouble[:3]}, measures that found "
                             f"nothing {self.failed}")
        if name not in self.figures or not math.isfinite(self.figures[name]):
            raise CannotRun(f"{self.bench} printed no figure {name}: {self.text[-1500:]}")
        return self.figures[name]

    def passes(self, name):
        low, high = row(self.bench, name)
        return low <= self.figure(name) <= high


def run_bench(folder, bench, standins, params=None, instances=None):
    """Run a bench deck on stand-in cells in FOLDER and return its figures and trouble."""
    if not shutil.which("ngspice"):
        raise CannotRun("ngspice is not on PATH")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()

    # Append the instance parameters to their lines
    for instance, settings in (instances or {}).items():
        pattern = re.compile(rf"^{re.escape(instance)} .*$", re.M)
        if len(pattern.findall(text)) != 1:
            raise CannotRun(f"{bench} has no single instance {instance}")
        extra = " ".join(f"{key}={value}" for key, value in settings.items())
        text = pattern.sub(lambda found: f"{found.group(0)} {extra}", text)

    # Put the stand-ins and their parameters where signoff puts the cells
    title, body = text.split("\n", 1)
    header = [title, ".temp 27", ".option seed=1"]
    header += [f".include {CASES / name}" for name in (TIMER, *standins)]
    header += [f".param {key}={value}" for key, value in (params or {}).items()]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Run in batch mode with the start-up file above only
    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                              stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except subprocess.TimeoutExpired:
        raise CannotRun(f"{bench} ran past 120 s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)

    # Sort the log into failed measures, trouble and figures
    failed, trouble, figures = [], [], {}
    for line in output.splitlines():
        measure = FAILED_MEASURE.match(line)
        if measure:
            failed.append((measure.group(1) or measure.group(2)).lower())
        elif TROUBLE.search(line):
            trouble.append(line.strip())
        elif found := FIGURE.match(line.strip()):
            try:
                figures[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                trouble.append(f"unreadable figure: {line.strip()}")
    if done.returncode:
        trouble.append(f"ngspice exited with {done.returncode}")
    allowed = may_fail(bench)
    run = Run(bench, output, figures, trouble, sorted({name for name in failed if name not in allowed}))
    log(f"{bench}: {folder.name} ran in {time.monotonic() - began:.1f} s, {len(figures)} figures, "
        f"{len(trouble)} trouble lines, measures that found nothing {sorted(set(failed)) or 'none'}")
    return run


# Delay bench

@dataclass
class Line:
    """Rise and fall delays (ps) of the stand-in line at every grid VC."""
    rise: dict
    fall: dict

    def params(self):
        values = {}
        for vc in GRID:
            key = f"{vc:.1f}".replace(".", "p")
            values[f"rise_at_{key}"] = self.rise[vc]
            values[f"fall_at_{key}"] = self.fall[vc]
        return values

    def delay(self, edge, vc):
        """The stand-in's own law: 1/sqrt(delay) is linear in VC between grid points."""
        table = self.rise if edge == "rise" else self.fall
        upper = min(point for point in GRID if point >= vc - 1e-12)
        lower = max(point for point in GRID if point <= vc + 1e-12)
        if upper == lower:
            return table[upper]
        share = (vc - lower) / (upper - lower)
        inverse = table[lower] ** -0.5 + (table[upper] ** -0.5 - table[lower] ** -0.5) * share
        return inverse ** -2

    def faster(self, vc):
        return min(self.delay("rise", vc), self.delay("fall", vc))

    def spread(self, vc):
        rise, fall = self.delay("rise", vc), self.delay("fall", vc)
        return 200 * abs(rise - fall) / (rise + fall)


def line(rise, skew=None):
    """A line from rising delays at the top VCs, grown by 100 ps a step below them.

    SKEW maps VC to 200 (rise - fall) / (rise + fall) in %, 0 where missing.
    """
    rises = dict(rise)
    for vc in sorted(GRID, reverse=True):
        if vc not in rises:
            rises[vc] = rises[round(vc + 0.1, 1)] + 100
    skew = skew or {}
    falls = {vc: rises[vc] * (200 - skew.get(vc, 0)) / (200 + skew.get(vc, 0)) for vc in GRID}
    return Line(rises, falls)


def solve(function, low, high):
    """Bisect FUNCTION, which changes sign between LOW and HIGH."""
    assert function(low) * function(high) < 0, "no root in the bracket"
    for _ in range(60):
        middle = (low + high) / 2
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def expected_delay_figures(cells):
    """Figures that delay.sp must print for a line with monotonic delays that reaches both targets."""
    points = 0
    for vc in sorted(GRID, reverse=True):
        points += 1
        if cells.faster(vc) > SLOW_END:
            break
    bottom = round(TOP - 0.1 * (points - 1), 1)
    top_stage = max(cells.delay("rise", TOP), cells.delay("fall", TOP))
    vc_fast = solve(lambda vc: cells.delay("rise", vc) - T_FAST, bottom, TOP)
    vc_slow = solve(lambda vc: cells.delay("rise", vc) - T_SLOW, bottom, TOP)
    vc_end = solve(lambda vc: cells.faster(vc) - SLOW_END, bottom, TOP)
    stages = delay_cells("delay")
    changes = [100 * stages * abs(cells.delay("fall", vc) - cells.delay("rise", vc)) / (width * 1000)
               for vc in (vc_fast, vc_slow) for width in WIDTHS_NS]
    return {
        "sweep_points": points,
        "top_stage_ps": top_stage,
        "range_fast_margin": 1 - top_stage / T_FAST,
        "vc_fast_v": vc_fast,
        "vc_slow_v": vc_slow,
        "vc_slow_end_v": vc_end,
        "range_slow_headroom_v": vc_end - 0.3,
        "wrong_steps": 0,
        "fast_stage_ps": T_FAST,
        "slow_stage_ps": T_SLOW,
        "rise_fall_pct": max(cells.spread(vc_fast), cells.spread(vc_slow)),
        "pulse_change_pct": max(changes),
    }


TOLERANCES = {"sweep_points": 0, "wrong_steps": 0, "top_stage_ps": 0.02, "range_fast_margin": 1e-4,
              "vc_fast_v": 1e-4, "vc_slow_v": 1e-4, "vc_slow_end_v": 1e-4, "range_slow_headroom_v": 1e-4,
              "fast_stage_ps": 0.02, "slow_stage_ps": 0.02, "rise_fall_pct": 0.01, "pulse_change_pct": 0.01}

# The fast target lies between 1.5 and 1.4 V, the slow target between 1.3 and 1.2 V and the slow
# end between 1.2 and 1.1 V, and the skew is constant over each pair, so every figure is exact.
RISE = {1.5: 300, 1.4: 392, 1.3: 412, 1.2: 450, 1.1: 600}
ORDERS = {
    "rise_slower_at_fast_target": {1.5: 3, 1.4: 3, 1.3: -1, 1.2: -1, 1.1: -1},
    "rise_slower_at_slow_target": {1.5: -1, 1.4: -1, 1.3: 3, 1.2: 3, 1.1: 3},
}


def delay_cells(bench):
    """Count the delay cells of a bench deck."""
    return len(re.findall(r"^x\S* .* delay_cell$", (ROOT / "benches" / f"{bench}.sp").read_text(), re.M))


def run_delay(folder, cells):
    return run_bench(folder, "delay", ["bench_standin_delay.spice"], cells.params())


@pytest.mark.parametrize("order", ORDERS)
def test_delay_figures(tmp_path, order):
    # The worse edge at the top, the worse target and the worst pulse run swap between the orders
    cells = line(RISE, ORDERS[order])
    run = run_delay(tmp_path / order, cells)
    for name, value in expected_delay_figures(cells).items():
        got = run.figure(name)
        log(f"{name}: {got:.6g}, expected {value:.6g}")
        assert abs(got - value) <= TOLERANCES[name], f"{name} is {got}, expected {value}"


def test_delay_lost_pulse(tmp_path):
    # Falls at two thirds of the rise eat 2.3 to 2.5 ns over 18 stages, so both 2.0 ns pulses die
    cells = line({1.5: 300, 1.4: 392, 1.3: 412, 1.2: 450, 1.1: 800}, {vc: 40 for vc in GRID})
    run = run_delay(tmp_path, cells)
    log(f"pulse_change_pct {run.figure('pulse_change_pct')}")
    assert run.figure("pulse_change_pct") == 100


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_wrong_step(tmp_path, edge):
    # Make one edge faster at 1.3 V than at 1.4 V
    cells = line(RISE)
    getattr(cells, edge)[1.3] = 385
    run = run_delay(tmp_path, cells)
    log(f"{edge} dips at 1.3 V: wrong_steps {run.figure('wrong_steps')}")
    assert run.figure("wrong_steps") == 1
    assert run.figure("sweep_points") == 5


def test_delay_slow_top(tmp_path):
    # A line of 420 ps at the top of the range reaches neither target
    cells = line({1.5: 420, 1.4: 520})
    run = run_delay(tmp_path, cells)
    margin = run.figure("range_fast_margin")
    log(f"range_fast_margin {margin:.5f}, rise_fall_pct {run.figure('rise_fall_pct')}, "
        f"vc_fast_v {run.figure('vc_fast_v')}")
    assert abs(margin - (1 - 420 / T_FAST)) <= 1e-4
    assert margin < 0 and not run.passes("range_fast_margin")
    assert run.figure("rise_fall_pct") == 100
    assert run.figure("vc_fast_v") == TOP and run.figure("vc_slow_v") == TOP


def test_delay_slow_end_not_reached(tmp_path):
    # Stay below 1.2 x 415 ps down to 0.3 V, so the sweep ends at the bottom of the range
    rise = dict(RISE)
    rise.update({vc: 450 + 40 * (1.2 - vc) for vc in GRID if vc < 1.2})
    cells = line(rise)
    run = run_delay(tmp_path, cells)
    log(f"sweep_points {run.figure('sweep_points')}, range_slow_headroom_v {run.figure('range_slow_headroom_v')}")
    assert run.figure("sweep_points") == len(GRID)
    assert run.figure("range_slow_headroom_v") == -1
    assert not run.passes("range_slow_headroom_v")


@pytest.fixture(scope="module")
def lost_fall(tmp_path_factory):
    """The delay bench on a line whose falling edge never comes."""
    cells = line(RISE)
    cells.fall = {vc: NEVER_PS for vc in GRID}
    return run_delay(tmp_path_factory.mktemp("lost_fall"), cells)


def test_delay_lost_fall_fails_later_rows(lost_fall):
    for name in ("range_slow_headroom_v", "rise_fall_pct", "pulse_change_pct"):
        log(f"{name} {lost_fall.figure(name)}, row {row('delay', name)}")
        assert not lost_fall.passes(name), f"{name} passes with the falling edge lost"


def test_delay_lost_fall_fails_range_fast(lost_fall):
    margin = lost_fall.figure("range_fast_margin")
    log(f"range_fast_margin {margin:.4f} with the falling edge lost, row {row('delay', 'range_fast_margin')}")
    assert not lost_fall.passes("range_fast_margin"), f"range_fast_margin {margin} passes with an edge lost"


def test_delay_lost_fall_fails_monotonic(lost_fall):
    steps = lost_fall.figure("wrong_steps")
    log(f"wrong_steps {steps} over {lost_fall.figure('sweep_points')} sweep point with the falling edge lost")
    assert not lost_fall.passes("wrong_steps"), "wrong_steps passes with an edge lost"


def test_delay_dead_line_fails(tmp_path):
    # Leave no edge at all; the run must end in an ngspice error, which fails it under signoff
    cells = Line({vc: NEVER_PS for vc in GRID}, {vc: NEVER_PS for vc in GRID})
    run = run_delay(tmp_path, cells)
    log(f"trouble: {run.trouble[:2]}")
    assert any("divide" in line for line in run.trouble), "the deck ran through a line without edges"
    with pytest.raises(CannotRun):
        run.figure("range_fast_margin")


def test_broken_run_is_not_read(tmp_path):
    # Leave the table out, so ngspice cannot build the line
    run = run_bench(tmp_path, "delay", ["bench_standin_delay.spice"])
    assert run.trouble
    with pytest.raises(CannotRun):
        run.figure("rise_fall_pct")


# Stage spread bench

FAST_PS, SLOW_PS, STAGE0_PS = 395, 420, 389
WIDE = (3, -2, 1, 0, -4, 2, 5, -1, -3, 0, 2, -5, 1, 4, -2)
NARROW = (1, 0, -1, 0.5, -0.5, 1, 0, -1, 0, 0.5, -0.5, 0, 1, -1, 0)


def timed_stages():
    """Count the stages of a stage_mc line that the bench times, stage 1 on."""
    count = delay_cells("stage_mc") // 2 - 3
    if not 2 <= count <= len(WIDE):
        raise CannotRun(f"stage_mc times {count} stages a line")
    return count


def stage_instances(fast, slow):
    """Rise delays of every stage; falls sit 7 ps higher, where the bench must not look."""
    delays = {"xf0": STAGE0_PS, "xs0": SLOW_PS}
    delays |= {f"xf{stage}": FAST_PS + offset for stage, offset in enumerate(fast, 1)}
    delays |= {f"xs{stage}": SLOW_PS + offset for stage, offset in enumerate(slow, 1)}
    return {name: {"rise_ps": delay, "fall_ps": delay + 7} for name, delay in delays.items()}


def run_stage(folder, instances):
    return run_bench(folder, "stage_mc", ["bench_standin_stage.spice"], instances=instances)


@pytest.mark.parametrize("wider", ["fast", "slow"], ids=["wider_fast_line", "wider_slow_line"])
def test_stage_figures(tmp_path, wider):
    count = timed_stages()
    fast, slow = (WIDE[:count], NARROW[:count]) if wider == "fast" else (NARROW[:count], WIDE[:count])
    run = run_stage(tmp_path, stage_instances(fast, slow))
    squares = sum((value - statistics.mean(fast)) ** 2 for value in fast)
    squares += sum((value - statistics.mean(slow)) ** 2 for value in slow)
    expected = {
        "stage_sigma_ps": math.sqrt(squares / (2 * count - 2)),
        "fast_stage_ps": FAST_PS + statistics.mean(fast),
        "slow_stage_ps": SLOW_PS + statistics.mean(slow),
        "fast_range_ps": max(fast) - min(fast),
        "slow_range_ps": max(slow) - min(slow),
        "stage0_ps": STAGE0_PS - FAST_PS - statistics.mean(fast),
    }
    for name, value in expected.items():
        got = run.figure(name)
        log(f"{name}: {got:.5f}, expected {value:.5f} over {count} stages a line")
        assert abs(got - value) <= 0.01, f"{name} is {got}, expected {value}"
    log(f"repeat_ps {run.figure('repeat_ps'):.5f}")
    assert run.passes("repeat_ps")


def test_stage_repeat_follows_a_new_draw(tmp_path):
    # Let stage 1 draw a new delay in each transient
    count = timed_stages()
    instances = stage_instances(NARROW[:count], NARROW[:count])
    instances["xf1"]["jitter_ps"] = 1
    run = run_stage(tmp_path, instances)
    log(f"repeat_ps {run.figure('repeat_ps'):.4f} with a new draw for stage 1")
    assert not run.passes("repeat_ps")


def test_stage_lost_edge_fails(tmp_path):
    # Stop the slow line at stage 7; signoff fails a measure that found nothing unless the bench allows it
    count = timed_stages()
    instances = stage_instances(NARROW[:count], NARROW[:count])
    instances["xs7"]["rise_ps"] = NEVER_PS
    run = run_stage(tmp_path, instances)
    log(f"measures that found nothing: {run.failed}, figures printed: {sorted(run.figures)}")
    assert not run.trouble, run.trouble
    assert run.failed == ["cross_s"]


# Tap kick and arbiter benches

ARBITER = {"arbiter_offset_ps": 0, "arbiter_q_high": 1, "arbiter_q_low": 0}
KICK_STANDINS = ["bench_standin_kick.spice", "bench_standin_arbiter.spice"]
LEADS = re.compile(r"^lead (\S+) ps: .* Q (\S+) V$", re.M)


@pytest.mark.parametrize("kicks", [
    {"a_rise": 0.15, "b_fall": 0.05},
    {"a_fall": -0.03, "b_rise": 0.08},
], ids=["larger_on_a", "larger_on_b"])
def test_tap_kick_figures(tmp_path, kicks):
    instances = {}
    for key, kick in kicks.items():
        side, edge = key.split("_")
        instances.setdefault(f"x{side}_next", {})[f"kick_{edge}_ps"] = kick
    run = run_bench(tmp_path, "tap_kick", KICK_STANDINS, ARBITER, instances)

    # Check that the stand-in arbiter took every lead the right way
    leads = LEADS.findall(run.text)
    sweep = re.search(r"^set leads = \((.*)\)$", (ROOT / "benches/tap_kick.sp").read_text(), re.M)
    assert sweep and len(leads) == len(sweep.group(1).split()), f"a lead is missing from the log: {run.text[-1500:]}"
    for lead, q in leads:
        assert abs(float(q) - (VDD if float(lead) < 0 else 0)) < 0.01, f"Q {q} V at lead {lead} ps"

    # Compare every spread with its kick, and the wins against the losses
    for side in "ab":
        for edge in ("rise", "fall"):
            kick = kicks.get(f"{side}_{edge}", 0)
            spread = run.figure(f"{side}_{edge}_kick_ps")
            change = run.figure(f"{side}_{edge}_wins_ps") - run.figure(f"{side}_{edge}_loses_ps")
            log(f"line {side}, {edge}: kick {spread:.4f} ps, wins less loses {change:.4f} ps, set {kick} ps")
            assert abs(spread - abs(kick)) <= 0.01
            assert abs(change - (kick if side == "a" else -kick)) <= 0.01
    worst = max(abs(kick) for kick in kicks.values())
    log(f"kick_ps {run.figure('kick_ps'):.4f}, expected {worst}")
    assert abs(run.figure("kick_ps") - worst) <= 0.01
    assert run.passes("kick_ps") == (worst < row("tap_kick", "kick_ps")[1])


def test_tap_kick_lost_edge_fails(tmp_path):
    # The deck itself prints kick_ps near 0 here, because each lost delay reads 0 at every lead;
    # signoff fails the run because the measure delay found nothing and is not allowed to
    run = run_bench(tmp_path, "tap_kick", KICK_STANDINS, ARBITER, {"xb_next": {"fall_ps": NEVER_PS}})
    log(f"measures that found nothing: {run.failed}, kick_ps printed {run.figures.get('kick_ps')}")
    assert not run.trouble, run.trouble
    assert run.failed == ["delay"]


@pytest.mark.parametrize("offset, high, low, wrong", [
    (0, 1, 0, 0),
    (10, 1, 0, 6),
    (-30, 1, 0, 12),
    (0, 0.85, 0.15, 0),
    (0, 0.75, 0, 24),
    (0, 1, 0.25, 24),
], ids=["exact", "offset_10ps", "offset_minus_30ps", "levels_inside", "high_level_low", "low_level_high"])
def test_arbiter_pulses_count(tmp_path, offset, high, low, wrong):
    # An offset of 10 ps misses the 1 ps leads and one of -30 ps also the 25 ps leads, 3 widths each
    params = {"arbiter_offset_ps": offset, "arbiter_q_high": high, "arbiter_q_low": low}
    run = run_bench(tmp_path, "arbiter_pulses", ["bench_standin_arbiter.spice"], params)
    log(f"offset {offset} ps, Q from {low} to {high} of VDD: wrong_decisions {run.figure('wrong_decisions')}, "
        f"expected {wrong}")
    assert run.figure("cases") == 24
    assert run.figure("wrong_decisions") == wrong
