"""Statistical edge model of the VDL fine stage."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EDGES = 16
T_FAST = 390.625   # ps, T_CLK / 16
T_SLOW = 415.039   # ps, T_CLK * 17 / 256
EXIT_PASS, EXIT_INPUT = 0, 2

MODEL_KEYS = ("sigma_stage_ps", "sigma_arbiter_ps", "offset_ps", "draws", "seed")
OPTIONAL = {"offset_ps": 0.0}


class InputError(ValueError):
    """Edges or model settings that cannot be analysed."""


@dataclass(frozen=True)
class Windows:
    """Specification windows of the transfer curve (INL and DNL in LSB, LSB in ps)."""

    inl_low: float = -1.5
    inl_high: float = 1.0
    dnl: float = 0.55
    lsb_low: float = 20.74
    lsb_high: float = 28.06


SPEC = Windows()


@dataclass(frozen=True)
class Transfer:
    """Transfer figures of one set of code edges."""

    lsb_ps: float
    dnl: np.ndarray          # codes 1 to 15
    inl: np.ndarray          # edges 0 to 15
    dnl_lsb: float
    inl_max_lsb: float
    inl_min_lsb: float
    inl_in_window: int
    dnl_in_window: int
    lsb_in_window: int

    def figures(self):
        return {name: getattr(self, name) for name in (
            "lsb_ps", "dnl_lsb", "inl_max_lsb", "inl_min_lsb",
            "inl_in_window", "dnl_in_window", "lsb_in_window")}


@dataclass(frozen=True)
class Model:
    """Mismatch of one model point (ps) and its draws."""

    sigma_stage_ps: float
    sigma_arbiter_ps: float
    draws: int
    seed: int
    offset_ps: float = 0.0
    name: str = "model"

    def check(self):
        for key in ("sigma_stage_ps", "sigma_arbiter_ps", "offset_ps"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{self.name}: {key} must be a finite number, got {value!r}")
        for key in ("sigma_stage_ps", "sigma_arbiter_ps"):
            if getattr(self, key) < 0:
                raise InputError(f"{self.name}: {key} must not be negative, got {getattr(self, key)}")
        for key, least in (("draws", 1), ("seed", 0)):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, int):
                raise InputError(f"{self.name}: {key} must be an integer, got {value!r}")
            if value < least:
                raise InputError(f"{self.name}: {key} must be at least {least}, got {value}")
        return self


def curves(edges):
    """LSB (ps), DNL and INL (LSB) of many sets of edges, one set per row."""
    lsb = (edges[:, -1] - edges[:, 0]) / (EDGES - 1)
    dnl = np.diff(edges, axis=1) / lsb[:, None] - 1.0
    inl = (edges - edges[:, :1]) / lsb[:, None] - np.arange(EDGES)
    return lsb, dnl, inl


def _inl_in(inl, windows):
    return np.all((inl >= windows.inl_low) & (inl <= windows.inl_high), axis=-1)


def _dnl_in(dnl, windows):
    return np.all(np.abs(dnl) <= windows.dnl, axis=-1)


def transfer(edges, windows=SPEC):
    """LSB, DNL and end-point INL of the 16 code edges (ps, from the pins)."""
    # Check the edges
    try:
        values = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as err:
        raise InputError(f"edges must be numbers: {err}") from None
    if values.shape != (EDGES,):
        raise InputError(f"need {EDGES} edges, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise InputError(f"edges must be finite, got {values.tolist()}")
    if not values[-1] > values[0]:
        raise InputError(f"edges give LSB = {(values[-1] - values[0]) / (EDGES - 1)} ps, which must be positive")

    # Pick the worst codes of the one curve
    lsb, dnl, inl = (array[0] for array in curves(values[None, :]))
    return Transfer(
        lsb_ps=float(lsb), dnl=dnl, inl=inl,
        dnl_lsb=float(np.max(np.abs(dnl))),
        inl_max_lsb=float(np.max(inl)),
        inl_min_lsb=float(np.min(inl)),
        inl_in_window=int(_inl_in(inl, windows)),
        dnl_in_window=int(_dnl_in(dnl, windows)),
        lsb_in_window=int(windows.lsb_low <= lsb <= windows.lsb_high))


def draw_edges(model):
    """Code edges of every draw (ps), one row per draw."""
    model.check()
    rng = np.random.default_rng(model.seed)
    shape = (model.draws, EDGES)

    # Draw in a fixed order so that a seed always gives the same curves.
    # Both input dummies are biased from VCF, so both are fast stages.
    slow = rng.normal(T_SLOW, model.sigma_stage_ps, shape)
    fast = rng.normal(T_FAST, model.sigma_stage_ps, shape)
    dummy_slow = rng.normal(T_FAST, model.sigma_stage_ps, model.draws)
    dummy_fast = rng.normal(T_FAST, model.sigma_stage_ps, model.draws)
    offsets = rng.normal(model.offset_ps, model.sigma_arbiter_ps, shape)

    # Sum the lead each stage takes off, from the pins
    return (dummy_slow - dummy_fast)[:, None] + np.cumsum(slow - fast, axis=1) + offsets


def yields(edges, windows=SPEC):
    """Shares of drawn curves inside the windows, and the spread of their worst codes."""
    # Check the draws
    values = np.asarray(edges, dtype=float)
    if values.ndim != 2 or values.shape[1] != EDGES or len(values) < 1:
        raise InputError(f"need rows of {EDGES} edges, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise InputError("edges must be finite")
    flat = ~(values[:, -1] > values[:, 0])
    if np.any(flat):
        raise InputError(f"{int(np.sum(flat))} draws give an LSB that is not positive")

    # Count curves in window and take each curve's worst code
    lsb, dnl, inl = curves(values)
    inl_in = _inl_in(inl, windows)
    dnl_in = _dnl_in(dnl, windows)
    inl_worst = np.max(np.abs(inl), axis=1)
    dnl_worst = np.max(np.abs(dnl), axis=1)
    return {
        "draws": len(lsb),
        "inl_yield": float(np.mean(inl_in)),
        "dnl_yield": float(np.mean(dnl_in)),
        "both_yield": float(np.mean(inl_in & dnl_in)),
        "inl_worst_mean_lsb": float(np.mean(inl_worst)),
        "inl_worst_p99_lsb": float(np.percentile(inl_worst, 99)),
        "dnl_worst_mean_lsb": float(np.mean(dnl_worst)),
        "dnl_worst_p99_lsb": float(np.percentile(dnl_worst, 99)),
        "lsb_mean_ps": float(np.mean(lsb)),
    }


def run(model, windows=SPEC):
    return yields(draw_edges(model), windows)


def _model(table, defaults, name):
    unknown = sorted(set(table) - set(MODEL_KEYS) - {"name"})
    if unknown:
        raise InputError(f"{name}: unknown keys {', '.join(unknown)}")
    merged = {**OPTIONAL, **defaults, **table}
    missing = [key for key in MODEL_KEYS if key not in merged]
    if missing:
        raise InputError(f"{name}: missing {', '.join(missing)}")
    name = merged.get("name", name)
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise InputError(f"case name must be letters, digits and underscores, got {name!r}")
    return Model(name=name, **{key: merged[key] for key in MODEL_KEYS}).check()


def load_models(path):
    """Model points of an input file: the [model] table, or one per [[case]] on top of it."""
    # Read the file
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise InputError(f"cannot read {path}: {err.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise InputError(f"{path}: not valid TOML: {err}") from None

    # Check its tables
    unknown = sorted(set(data) - {"model", "case"})
    if unknown:
        raise InputError(f"{path}: unknown tables {', '.join(unknown)}")
    defaults = data.get("model", {})
    cases = data.get("case", [])
    if not isinstance(defaults, dict) or not isinstance(cases, list) or not all(isinstance(c, dict) for c in cases):
        raise InputError(f"{path}: [model] must be a table and [[case]] an array of tables")
    if not defaults and not cases:
        raise InputError(f"{path}: no [model] table and no [[case]]")

    # Fill each case from [model]
    if not cases:
        return [_model(defaults, {}, "model")]
    unknown = sorted(set(defaults) - set(MODEL_KEYS))
    if unknown:
        raise InputError(f"{path}: [model]: unknown keys {', '.join(unknown)}")
    models = [_model(case, defaults, f"case{number}") for number, case in enumerate(cases, 1)]
    names = [model.name for model in models]
    if len(set(names)) != len(names):
        raise InputError(f"{path}: case names repeat: {', '.join(names)}")
    return models


def _number(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lilmatch.edge_model INPUT.toml", file=sys.stderr)
        return EXIT_INPUT

    # Read the model points
    print(f"edge_model: reading {argv[0]}", flush=True)
    try:
        models = load_models(argv[0])
    except InputError as err:
        print(f"edge_model: {err}", file=sys.stderr)
        return EXIT_INPUT

    # Draw every point
    results = []
    for model in models:
        print(f"edge_model: {model.name}: {model.draws} draws, sigma_stage {model.sigma_stage_ps} ps, "
              f"sigma_arbiter {model.sigma_arbiter_ps} ps, offset {model.offset_ps} ps, seed {model.seed}",
              flush=True)
        try:
            results.append(run(model))
        except InputError as err:
            print(f"edge_model: {model.name}: {err}", file=sys.stderr)
            return EXIT_INPUT

    # Print figures, prefixed by the case name when there are several
    for model, figures in zip(models, results):
        prefix = f"{model.name}." if len(models) > 1 else ""
        for key, value in figures.items():
            print(f"{prefix}{key} = {_number(value)}")

    # Tabulate several cases
    if len(models) > 1:
        columns = ("sigma_stage_ps", "sigma_arbiter_ps", "inl_yield", "dnl_yield", "both_yield",
                   "inl_worst_p99_lsb", "dnl_worst_p99_lsb")
        width = max(len(name) for name in ["case"] + [model.name for model in models])
        print(f"{'case':<{width}}  " + "  ".join(columns))
        for model, figures in zip(models, results):
            row = [getattr(model, column) if column in MODEL_KEYS else figures[column] for column in columns]
            print(f"{model.name:<{width}}  " + "  ".join(f"{_number(value):>{len(column)}}"
                                                       for column, value in zip(columns, row)))
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
