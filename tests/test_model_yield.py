"""Model yield step tests."""

import json
import math
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, log
from lilmatch import model_yield
from lilmatch.edge_model import Model, run

CASES = ROOT / "tests" / "cases"
LSB = 24.414
CODES = 15

# Sigmas (ps) just either side of each limit with seed 1 and 20,000 draws. They were found once by
# bisecting the stage sigma for the INL yield (arbiter at 2.5 ps) and the arbiter sigma for the DNL
# yield (stage at 2.5 ps), then stepping 1 fs to either side of the crossing. Every yield lies one to
# three draws from its limit, so a change of seed, draw count or model moves them across.
JUST_PAST = {
    "inl_met": (3.836, 2.5, "inl_yield", 0.9501),
    "inl_missed": (3.838, 2.5, "inl_yield", 0.9499),
    "dnl_met": (2.5, 2.572, "dnl_yield", 0.90005),
    "dnl_missed": (2.5, 2.573, "dnl_yield", 0.89985),
}
ROW_LINE = re.compile(r"(?m)^model_yield: (target_model_\w+): (\w+) (\S+) \(at least (\S+)\) "
                      r"at sigma_stage (\S+) ps, sigma_arbiter (\S+) ps: (.+)$")
SIGMA_LINE = re.compile(r"(?m)^model_yield: (sigma_\w+) = (\S+) ps, mean of (\d+) samples")


def cli(report, pending):
    done = subprocess.run([sys.executable, "-m", "lilmatch.model_yield", str(report), str(pending)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    rows = {match[0]: match[1:] for match in ROW_LINE.findall(done.stdout)}
    sigmas = {name: float(value) for name, value, _ in SIGMA_LINE.findall(done.stdout)}
    log(f"exit {done.returncode}: {(done.stdout.strip().splitlines() or [''])[-1]} {done.stderr.strip()}")
    return done, rows, sigmas


def case(name):
    return CASES / f"model_yield_{name}.json"


def pending(name):
    return CASES / f"model_yield_pending_{name}.txt"


def sample_run(folder, reverse=False):
    """The four-sample run as signoff leaves it: report.json and each sample's run.log under spec/."""
    shutil.copy(case("samples"), folder / "report.json")
    for bench, table in tomllib.loads((CASES / "model_yield_samples.toml").read_text()).items():
        values = table["values"][::-1] if reverse else table["values"]
        for number, value in enumerate(values, 1):
            sample = folder / "spec" / bench / f"tt_sample_{number}"
            sample.mkdir(parents=True)
            lines = [f"Circuit: {bench}", "", f"{table['figure']} = {value:.10e}"]
            if bench == "arbiter_offset":
                lines.append(f"offset_sigma_within_ps = {0.98 * value:.10e}")
            (sample / "run.log").write_text("\n".join(lines) + "\n")
    return folder / "report.json"


# Table

def test_table_holds_the_rows_seed_and_draws():
    table = model_yield.TABLE
    log(f"table {table}")
    assert (table["seed"], table["draws"], table["offset_ps"]) == (1, 20000, 0.0)
    assert table["rows"] == {"target_model_inl_yield": {"figure": "inl_yield", "min": 0.95},
                             "target_model_dnl_yield": {"figure": "dnl_yield", "min": 0.90}}


# Limits

@pytest.mark.parametrize("name", list(JUST_PAST))
def test_case_sigmas_sit_just_past_the_limit(name):
    stage, arbiter, figure, expected = JUST_PAST[name]
    table = model_yield.TABLE
    value = run(Model(sigma_stage_ps=stage, sigma_arbiter_ps=arbiter, draws=table["draws"],
                      seed=table["seed"]))[figure]
    limit = 0.95 if figure == "inl_yield" else 0.90
    log(f"{name}: sigma_stage {stage} ps, sigma_arbiter {arbiter} ps, {figure} {value} against {limit}")
    assert value == pytest.approx(expected, abs=1e-9)
    assert (value >= limit) == name.endswith("_met")
    assert abs(value - limit) <= 3 / table["draws"]


@pytest.mark.parametrize("name, listed, code, status, verdict", [
    ("inl_met", "dnl", 0, "met", "OPEN"),
    ("inl_missed", "dnl", 1, "missed", "FAIL"),
    ("dnl_met", "none", 0, "met", "PASS"),
    ("dnl_missed", "none", 1, "missed", "FAIL"),
])
def test_row_just_past_each_side_of_its_limit(name, listed, code, status, verdict):
    stage, arbiter, figure, expected = JUST_PAST[name]
    row = f"target_model_{figure}"
    done, rows, sigmas = cli(case(name), pending(listed))
    assert done.returncode == code, done.stderr
    assert sigmas == {"sigma_stage_ps": stage, "sigma_arbiter_ps": arbiter}
    assert rows[row][0] == figure
    assert float(rows[row][1]) == pytest.approx(expected, abs=1e-9)
    assert rows[row][2:5] == (str(model_yield.TABLE["rows"][row]["min"]), f"{stage:g}", f"{arbiter:g}")
    assert rows[row][5] == status
    assert done.stdout.strip().splitlines()[-1].startswith(f"model_yield: {verdict}")


# Sample mean

def test_mean_of_unequal_samples_does_not_depend_on_order(tmp_path):
    (tmp_path / "up").mkdir()
    (tmp_path / "down").mkdir()
    results = {}
    for order, reverse in (("up", False), ("down", True)):
        report = sample_run(tmp_path / order, reverse)
        first = (tmp_path / order / "spec" / "stage_mc" / "tt_sample_1" / "run.log").read_text().split()[-1]
        log(f"{order}: stage sample 1 prints {first}")
        results[order] = cli(report, pending("none"))
    for done, _, _ in results.values():
        assert done.returncode == 0, done.stderr
        assert "from 4 sample logs" in done.stdout
    assert results["up"][1] == results["down"][1]
    assert results["up"][2] == results["down"][2] == {"sigma_stage_ps": 2.2, "sigma_arbiter_ps": 2.3}


def test_run_is_named_by_its_inputs(tmp_path):
    done, _, _ = cli(sample_run(tmp_path), pending("none"))
    assert done.returncode == 0, done.stderr
    assert re.search(r"run vdl_fine, signoff 1.6c, verdict OPEN, no commit in the report, 2 inputs, "
                     r"digest [0-9a-f]{12}, stage_mc.sp 96a207bede9d, arbiter_offset.sp f37fdb069adf", done.stdout)


def drop_log(folder):
    (folder / "spec" / "stage_mc" / "tt_sample_3" / "run.log").unlink()


def drop_sample(folder):
    shutil.rmtree(folder / "spec" / "arbiter_offset" / "tt_sample_4")


def extra_sample(folder):
    shutil.copytree(folder / "spec" / "stage_mc" / "tt_sample_4", folder / "spec" / "stage_mc" / "tt_sample_5")


def rewrite_log(old, new):
    def change(folder):
        path = folder / "spec" / "arbiter_offset" / "tt_sample_2" / "run.log"
        path.write_text(re.sub(old, new, path.read_text(), flags=re.M))
    return change


def report_holds_worst(folder):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.target_stage_sigma"] = 2.8
    path.write_text(json.dumps(report))


def report_without_count(folder):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][1]["text"] = "2.3 ps (at most 2.5) at tt sample 4; 4 values from 1.5 to 3.3"
    path.write_text(json.dumps(report))


@pytest.mark.parametrize("damage, reason", [
    (drop_log, "a sample without its log"),
    (drop_sample, "three samples where the report gives four"),
    (extra_sample, "five samples where the report gives four"),
    (rewrite_log(r"^offset_sigma_ps = .*$", "offset_sigma_ps = 1.9e+0x"), "a garbled sample value"),
    (rewrite_log(r"^offset_sigma_ps = .*$", "offset_sigma_ps = nan"), "a sample value of nan"),
    (rewrite_log(r"^offset_sigma_ps = .*$", ""), "a sample log without the figure"),
    (rewrite_log(r"^(offset_sigma_ps = .*)$", r"\1\n\1"), "a sample log with the figure twice"),
    (report_holds_worst, "a report mean that is the worst sample"),
    (report_without_count, "a report item without its sample count"),
])
def test_bad_samples_stop_the_step(tmp_path, damage, reason):
    report = sample_run(tmp_path)
    damage(tmp_path)
    log(f"refusing {reason}")
    done, rows, _ = cli(report, pending("none"))
    assert done.returncode == model_yield.EXIT_INPUT
    assert "ERROR" in done.stderr and not rows


# Bad inputs

@pytest.mark.parametrize("report, listed, reason", [
    (case("absent"), pending("none"), "a missing report"),
    (case("garbled"), pending("none"), "a garbled report"),
    (case("no_arbiter_sigma"), pending("none"), "a report without the arbiter sigma"),
    (case("dnl_met"), pending("absent"), "a missing pending list"),
    (case("dnl_met"), CASES, "a folder as the pending list"),
])
def test_bad_input_stops_the_step(report, listed, reason):
    log(f"refusing {reason}")
    done, rows, _ = cli(report, listed)
    assert done.returncode == model_yield.EXIT_INPUT
    assert "ERROR" in done.stderr and not rows


# Pending rows

def test_met_row_still_pending_fails():
    done, rows, _ = cli(case("dnl_met"), pending("inl"))
    assert done.returncode == model_yield.EXIT_FAIL
    assert rows["target_model_inl_yield"][5] == "met, but still pending as lilmatch:miss:target_model_inl_yield"
    assert "lilmatch:miss:target_model_inl_yield to remove" in done.stdout


def test_missed_row_not_pending_fails():
    done, rows, _ = cli(case("inl_missed"), pending("dnl"))
    assert done.returncode == model_yield.EXIT_FAIL
    assert rows["target_model_inl_yield"][5] == "missed"
    assert rows["target_model_dnl_yield"][5] == "open"
    assert "target_model_inl_yield missed and not pending" in done.stdout


def test_missed_rows_pending_are_open():
    done, rows, _ = cli(case("inl_missed"), pending("both"))
    assert done.returncode == model_yield.EXIT_PASS
    assert [status for *_, status in rows.values()] == ["open", "open"]
    assert done.stdout.strip().splitlines()[-1] == \
        "model_yield: OPEN: target_model_inl_yield, target_model_dnl_yield missed and pending"


@pytest.mark.parametrize("name, code", [("inl_met", 0), ("dnl_met", 1)])
def test_wildcard_row_stands_while_a_row_under_it_misses(name, code):
    done, rows, _ = cli(case(name), pending("wildcard"))
    assert done.returncode == code
    assert ("lilmatch:miss:target_model_* to remove" in done.stdout) == bool(code)


def test_other_listed_misses_are_not_this_steps():
    # Both rows are met, and the list still holds the project's other misses under lilmatch:miss
    done, rows, _ = cli(case("dnl_met"), pending("others"))
    assert done.returncode == model_yield.EXIT_PASS
    assert [status for *_, status in rows.values()] == ["met", "met"]


# Second method: DNL yield against independent codes

def test_dnl_yield_against_hand_figure():
    stage, arbiter = 2.5, 2.5
    figures = run(Model(sigma_stage_ps=stage, sigma_arbiter_ps=arbiter, draws=20000, seed=1))

    # Add two stages and two arbiters per code, and treat the 15 codes as independent
    sigma = math.sqrt(2 * stage ** 2 + 2 * arbiter ** 2) / LSB
    inside = math.erf(0.55 / sigma / math.sqrt(2))
    hand = inside ** CODES
    log(f"sigma_stage {stage} ps, sigma_arbiter {arbiter} ps: DNL sigma {sigma:.4f} LSB, "
        f"hand {hand:.4f}, drawn {figures['dnl_yield']:.4f}")
    assert figures["dnl_yield"] == pytest.approx(hand, abs=0.03)
