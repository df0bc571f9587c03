"""Statistical edge model tests."""

import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, log
from lilmatch import edge_model
from lilmatch.edge_model import SPEC, InputError, Model, curves, draw_edges, run, transfer

CASES = ROOT / "tests" / "cases"
DRAWS = 20000

# Hand-built edges use a 25 ps LSB so that every edge, step and quotient is exact in binary.
# At 24.414 ps an INL of exactly 1.0 can come out one rounding step over the bound.
LSB = 25.0

# Yields the plan gives for its three budget points
PLAN = {"budget": 0.987, "wide_arbiter": 0.95, "wide_both": 0.87}
PLAN_TOLERANCE = 0.02


def edges_from_inl(inl):
    """Edges (ps) with the given INL (LSB) at inner edges, end points on the ideal line."""
    offsets = np.zeros(edge_model.EDGES)
    for index, value in inl.items():
        offsets[index] = value
    return LSB * (np.arange(1, edge_model.EDGES + 1) + offsets)


def edges_from_dnl(dnl):
    """Edges (ps) with the given DNL (LSB) at codes 1 to 15; the values must sum to zero."""
    assert sum(dnl.values()) == pytest.approx(0.0)
    steps = np.full(edge_model.EDGES - 1, LSB)
    for code, value in dnl.items():
        steps[code - 1] = LSB * (1.0 + value)
    return np.concatenate([[LSB], LSB + np.cumsum(steps)])


def cli(path):
    done = subprocess.run([sys.executable, "-m", "lilmatch.edge_model", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}


# Windows

def test_windows_match_the_specification_rows():
    limits = tomllib.loads((ROOT / "signoff" / "vdl_fine.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    log(f"windows {SPEC}")
    assert (SPEC.lsb_low, SPEC.lsb_high) == (rows["lsb"]["min"], rows["lsb"]["max"])
    assert SPEC.dnl == rows["dnl"]["max"]
    for name in ("inl_high", "inl_low"):
        assert (SPEC.inl_low, SPEC.inl_high) == (rows[name]["min"], rows[name]["max"])


@pytest.mark.parametrize("value, inside", [(1.0, 1), (1.001, 0), (-1.5, 1), (-1.501, 0)])
def test_inl_window_edges(value, inside):
    result = transfer(edges_from_inl({7: value}))
    log(f"INL {value}: max {result.inl_max_lsb}, min {result.inl_min_lsb}, in window {result.inl_in_window}")
    assert result.lsb_ps == LSB
    assert (result.inl_max_lsb if value > 0 else result.inl_min_lsb) == pytest.approx(value, abs=1e-12)
    assert result.inl_in_window == inside


@pytest.mark.parametrize("value, inside", [(0.55, 1), (0.551, 0)])
def test_dnl_window_edges(value, inside):
    result = transfer(edges_from_dnl({5: value, 6: -value}))
    log(f"DNL +-{value}: dnl_lsb {result.dnl_lsb}, in window {result.dnl_in_window}")
    assert result.dnl_lsb == pytest.approx(value, abs=1e-12)
    assert result.dnl_in_window == inside
    assert result.inl_in_window == 1


@pytest.mark.parametrize("lsb, inside", [(20.74, 1), (20.739, 0), (28.06, 1), (28.061, 0)])
def test_lsb_window_edges(lsb, inside):
    result = transfer(LSB + lsb * np.arange(edge_model.EDGES))
    log(f"LSB {lsb} ps: {result.lsb_ps}, in window {result.lsb_in_window}")
    assert result.lsb_ps == pytest.approx(lsb, abs=1e-12)
    assert result.lsb_in_window == inside


# Worst codes

@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_inl_max_picks_the_larger_excursion_in_either_order(first, second):
    result = transfer(edges_from_inl({3: first, 10: second}))
    log(f"INL {first} at 3, {second} at 10: max {result.inl_max_lsb}")
    assert result.inl_max_lsb == pytest.approx(0.8)
    assert result.inl_min_lsb == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(-1.2, -0.9), (-0.9, -1.2)])
def test_inl_min_picks_the_deeper_excursion_in_either_order(first, second):
    result = transfer(edges_from_inl({4: first, 12: second}))
    log(f"INL {first} at 4, {second} at 12: min {result.inl_min_lsb}")
    assert result.inl_min_lsb == pytest.approx(-1.2)
    assert result.inl_max_lsb == pytest.approx(0.0)


@pytest.mark.parametrize("dnl, worst", [
    ({3: 0.4, 9: -0.5, 12: 0.1}, 0.5),
    ({3: -0.5, 9: 0.4, 12: 0.1}, 0.5),
    ({3: 0.5, 9: -0.4, 12: -0.1}, 0.5),
    ({3: -0.4, 9: 0.5, 12: -0.1}, 0.5),
])
def test_dnl_picks_the_larger_magnitude_of_either_sign_in_either_order(dnl, worst):
    result = transfer(edges_from_dnl(dnl))
    log(f"DNL {dnl}: dnl_lsb {result.dnl_lsb}")
    assert result.dnl_lsb == pytest.approx(worst)
    assert result.dnl[[2, 8, 11]] == pytest.approx(list(dnl.values()))


# Ideal edges

def test_ideal_edges_are_flat():
    ideal = transfer((np.arange(edge_model.EDGES) + 1) * (edge_model.T_SLOW - edge_model.T_FAST))
    drawn = draw_edges(Model(sigma_stage_ps=0.0, sigma_arbiter_ps=0.0, draws=3, seed=1))
    log(f"ideal LSB {ideal.lsb_ps} ps, DNL {ideal.dnl_lsb}, INL {ideal.inl_max_lsb} {ideal.inl_min_lsb}")
    for result in [ideal] + [transfer(row) for row in drawn]:
        assert result.lsb_ps == pytest.approx(24.414, abs=1e-9)
        assert result.dnl_lsb == pytest.approx(0.0, abs=1e-9)
        assert result.inl_max_lsb == pytest.approx(0.0, abs=1e-9)
        assert result.inl_min_lsb == pytest.approx(0.0, abs=1e-9)
        assert (result.inl_in_window, result.dnl_in_window, result.lsb_in_window) == (1, 1, 1)
    assert drawn[0, 0] == pytest.approx(24.414, abs=1e-9)


# Refused edges

@pytest.mark.parametrize("edges, reason", [
    (LSB * np.arange(1, 16), "15 edges"),
    (LSB * np.arange(1, 18), "17 edges"),
    (np.where(np.arange(16) == 9, np.nan, LSB * np.arange(1, 17)), "a NaN edge"),
    (np.where(np.arange(16) == 15, np.inf, LSB * np.arange(1, 17)), "an infinite edge"),
    (np.full(16, LSB), "LSB = 0"),
    (LSB * np.arange(16, 0, -1), "LSB < 0"),
    (["25"] * 15 + ["x"], "text"),
    (LSB * np.ones((2, 16)), "two sets"),
])
def test_transfer_refuses_bad_edges(edges, reason):
    log(f"refusing {reason}")
    with pytest.raises(InputError):
        transfer(edges)


# Draws

def test_same_seed_same_curves_other_seed_other_curves():
    model = Model(sigma_stage_ps=3.0, sigma_arbiter_ps=2.5, draws=2000, seed=11)
    first, again = draw_edges(model), draw_edges(model)
    other = draw_edges(Model(sigma_stage_ps=3.0, sigma_arbiter_ps=2.5, draws=2000, seed=12))
    yields = [run(m) for m in (model, model)]
    log(f"seed 11 inl_yield {yields[0]['inl_yield']}, again {yields[1]['inl_yield']}")
    assert np.array_equal(first, again)
    assert yields[0] == yields[1]
    assert not np.any(first == other)


def test_systematic_offset_moves_every_edge_and_no_figure():
    base = Model(sigma_stage_ps=3.0, sigma_arbiter_ps=2.5, draws=2000, seed=3)
    shifted = Model(sigma_stage_ps=3.0, sigma_arbiter_ps=2.5, draws=2000, seed=3, offset_ps=2.4)
    moved = draw_edges(shifted) - draw_edges(base)
    log(f"offset 2.4 ps moves edges by {moved.min():.6f} to {moved.max():.6f} ps")
    assert moved == pytest.approx(np.full(moved.shape, 2.4), abs=1e-9)
    for key, value in run(base).items():
        assert run(shifted)[key] == pytest.approx(value, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("settings", [
    {"sigma_stage_ps": -0.1}, {"sigma_arbiter_ps": -0.1}, {"draws": 0}, {"seed": -1},
    {"sigma_stage_ps": math.nan}, {"sigma_arbiter_ps": "2.5"}, {"draws": 10.0}, {"draws": True},
])
def test_model_refuses_bad_settings(settings):
    values = {"sigma_stage_ps": 3.0, "sigma_arbiter_ps": 2.5, "draws": 10, "seed": 1} | settings
    log(f"refusing {settings}")
    with pytest.raises(InputError):
        draw_edges(Model(**values))


# Second method: INL variance against its closed form

def inl_variance(sigma_stage, sigma_arbiter):
    lsb, _, inl = curves(draw_edges(Model(sigma_stage_ps=sigma_stage, sigma_arbiter_ps=sigma_arbiter,
                                          draws=DRAWS, seed=5)))
    return np.var(inl * lsb[:, None], axis=0)


def test_stage_mismatch_gives_a_brownian_bridge():
    sigma = 3.0
    drawn = inl_variance(sigma, 0.0)

    # Check the first edge too: both dummies and stage 0 of each line move it
    first = np.var(draw_edges(Model(sigma_stage_ps=sigma, sigma_arbiter_ps=0.0, draws=DRAWS, seed=5))[:, 0])
    log(f"stages only, e_0: drawn {first:.3f} ps2, hand {4 * sigma ** 2:.3f} ps2")
    assert first == pytest.approx(4 * sigma ** 2, rel=0.05)
    for k in (1, 4, 7, 11, 14):
        hand = 2 * sigma ** 2 * k * (15 - k) / 15
        log(f"stages only, k = {k}: drawn {drawn[k]:.3f} ps2, hand {hand:.3f} ps2")
        assert drawn[k] == pytest.approx(hand, rel=0.05)
    assert drawn[[0, 15]] == pytest.approx([0.0, 0.0], abs=1e-12)


def test_arbiter_offsets_tie_to_the_end_points():
    sigma = 2.5
    drawn = inl_variance(0.0, sigma)
    for k in (1, 4, 7, 11, 14):
        hand = sigma ** 2 * (1 + (1 - k / 15) ** 2 + (k / 15) ** 2)
        log(f"arbiters only, k = {k}: drawn {drawn[k]:.3f} ps2, hand {hand:.3f} ps2")
        assert drawn[k] == pytest.approx(hand, rel=0.05)


# Plan's budget points

def test_yields_at_the_plan_points():
    models = edge_model.load_models(CASES / "edge_model_plan.toml")
    assert [model.name for model in models] == list(PLAN)
    for model in models:
        figures = run(model)
        difference = figures["inl_yield"] - PLAN[model.name]
        log(f"{model.name}: sigma_stage {model.sigma_stage_ps} ps, sigma_arbiter {model.sigma_arbiter_ps} ps, "
            f"inl_yield {figures['inl_yield']:.4f} against {PLAN[model.name]}, {100 * difference:+.2f} points, "
            f"dnl_yield {figures['dnl_yield']:.4f}")
        assert model.draws == DRAWS
        assert abs(difference) <= PLAN_TOLERANCE
        assert figures["both_yield"] <= min(figures["inl_yield"], figures["dnl_yield"])


def test_yield_falls_as_stage_sigma_grows():
    models = edge_model.load_models(CASES / "edge_model_sweep.toml")
    shares = [run(model)["inl_yield"] for model in models]
    log("inl_yield " + ", ".join(f"{m.sigma_stage_ps} ps: {y:.4f}" for m, y in zip(models, shares)))
    assert [m.sigma_stage_ps for m in models] == sorted(m.sigma_stage_ps for m in models)
    assert all(later < earlier for earlier, later in zip(shares, shares[1:]))


# Command line

def test_cli_prints_a_table_of_cases():
    done, figures = cli(CASES / "edge_model_plan.toml")
    log(f"exit {done.returncode}, {len(figures)} figures")
    assert done.returncode == 0, done.stderr
    for model in edge_model.load_models(CASES / "edge_model_plan.toml"):
        assert figures[f"{model.name}.inl_yield"] == pytest.approx(run(model)["inl_yield"], abs=1e-6)
    assert re.search(r"(?m)^case\s+sigma_stage_ps", done.stdout)


def test_cli_prints_one_point():
    done, figures = cli(CASES / "edge_model_single.toml")
    log(f"exit {done.returncode}: inl_yield {figures.get('inl_yield')}, dnl_yield {figures.get('dnl_yield')}")
    assert done.returncode == 0, done.stderr
    assert figures["draws"] == 2000
    assert 0.0 < figures["inl_yield"] <= 1.0 and 0.0 < figures["dnl_yield"] <= 1.0


@pytest.mark.parametrize("name", [
    "edge_model_absent", "edge_model_garbled", "edge_model_missing_key", "edge_model_text_sigma",
    "edge_model_negative_sigma", "edge_model_no_draws", "edge_model_unknown_key",
])
def test_cli_fails_on_bad_input(name):
    path = CASES / f"{name}.toml"
    assert path.is_file() == (name != "edge_model_absent")
    done, figures = cli(path)
    log(f"{name}: exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == edge_model.EXIT_INPUT
    assert not figures
