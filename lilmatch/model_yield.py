"""Model yield of a sign-off run."""

import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from lilmatch.edge_model import InputError, Model, run

EXIT_PASS, EXIT_FAIL, EXIT_INPUT = 0, 1, 2

# Edge model settings and the project rows judged on its yields
TABLE = {
    "seed": 1,
    "draws": 20000,
    "offset_ps": 0.0,
    "rows": {
        "target_model_inl_yield": {"figure": "inl_yield", "min": 0.95},
        "target_model_dnl_yield": {"figure": "dnl_yield", "min": 0.90},
    },
}

# Measured sigmas: model key, the report row that takes their mean, and its bench figure
SIGMAS = {
    "sigma_stage_ps": ("target_stage_sigma", "stage_mc", "stage_sigma_ps"),
    "sigma_arbiter_ps": ("target_arbiter_sigma", "arbiter_offset", "offset_sigma_ps"),
}

PROJECT = "lilmatch"
CHECK = "miss"
ROW_PREFIX = "target_model_"

# The report keeps 12 digits of the mean and each log 11 of a sample
AGREEMENT = 1e-6

MEAN_TEXT = re.compile(r"\bat (\S+), mean of (\d+) samples\b")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class YieldInputError(ValueError):
    """A report, sample log or pending list that the yield step cannot use."""


@dataclass(frozen=True)
class Sigma:
    """One measured sigma (ps) and where it came from."""

    key: str
    row: str
    value: float
    count: int
    corner: str
    source: str


@dataclass(frozen=True)
class Verdict:
    """One project row against the model, with the pending keys that cover it."""

    row: str
    figure: str
    value: float
    least: float
    listed: tuple

    @property
    def met(self):
        return self.value >= self.least


def load_report(path):
    """The sign-off report as a dictionary."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise YieldInputError(f"cannot read the report {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise YieldInputError(f"{path}: not a text file") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise YieldInputError(f"{path}: not valid JSON ({error})") from None

    # Check the parts this step reads
    if not isinstance(report, dict):
        raise YieldInputError(f"{path}: the report is not a JSON object")
    if not isinstance(report.get("figures"), dict):
        raise YieldInputError(f"{path}: the report has no figures table")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
        raise YieldInputError(f"{path}: the report has no list of spec items")
    return report


def describe_run(report):
    """One line naming the run: design, tool version, verdict, commit and inputs."""
    parts = [f"run {report.get('name', '(unnamed)')}"]
    if "version" in report:
        parts.append(f"signoff {report['version']}")
    if "verdict" in report:
        parts.append(f"verdict {report['verdict']}")
    parts.append(f"commit {report['commit']}" if report.get("commit") else "no commit in the report")

    # Digest the input list, and name the two benches' decks
    inputs = report.get("inputs")
    if isinstance(inputs, dict) and inputs:
        listing = "".join(f"{name} {inputs[name]}\n" for name in sorted(inputs))
        parts.append(f"{len(inputs)} inputs, digest {hashlib.sha256(listing.encode()).hexdigest()[:12]}")
        for _, bench, _ in SIGMAS.values():
            deck = inputs.get(f"benches/{bench}.sp")
            if isinstance(deck, str):
                parts.append(f"{bench}.sp {deck[:12]}")
    else:
        parts.append("no inputs in the report")
    return ", ".join(parts)


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def sample_values(folder, corner, count, figure):
    """The figure printed by each of COUNT sample runs under FOLDER, in sample order."""
    # Count the sample folders
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = sorted(int(match.group(1)) for entry in folder.iterdir()
                   if entry.is_dir() and (match := pattern.fullmatch(entry.name)))
    if found != list(range(1, count + 1)):
        raise YieldInputError(f"{folder}: the report gives {count} samples at {corner}, "
                              f"but there are {len(found)} sample folders ({', '.join(map(str, found)) or 'none'})")

    # Read one value from each log
    line = re.compile(rf"(?m)^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    values = []
    for number in found:
        log = folder / f"{corner}_sample_{number}" / "run.log"
        try:
            printed = line.findall(log.read_text(errors="replace"))
        except OSError as error:
            raise YieldInputError(f"cannot read {log}: {error.strerror}") from None
        if len(printed) != 1:
            raise YieldInputError(f"{log}: expected one value of {figure}, found {len(printed)}")
        if not re.fullmatch(NUMBER, printed[0]) or not math.isfinite(float(printed[0])):
            raise YieldInputError(f"{log}: {figure} = {printed[0]} is not a finite number")
        values.append(float(printed[0]))
    return values


def measured_sigma(report, report_path, key):
    """Mean of one measured sigma over its samples, checked against the report."""
    row, bench, figure = SIGMAS[key]

    # Take the row's mean and sample count from the report
    mean = report["figures"].get(f"spec.{row}")
    if mean is None:
        raise YieldInputError(f"the report has no figure spec.{row} ({bench}.{figure})")
    if not _finite(mean):
        raise YieldInputError(f"the report's figure spec.{row} is {mean!r}, not a finite number")
    items = [item for item in report["checks"]["spec"]["items"] if item.get("name") == row]
    if len(items) != 1:
        raise YieldInputError(f"the report has {len(items)} spec items named {row}, not one")
    match = MEAN_TEXT.search(str(items[0].get("text", "")))
    if not match:
        raise YieldInputError(f"the report's {row} item does not give a mean of samples: {items[0].get('text')!r}")
    corner, count = match.group(1), int(match.group(2))
    if count < 1:
        raise YieldInputError(f"the report's {row} item gives {count} samples")

    # Recompute the mean from the sample logs when the run folder is beside the report.
    # A copied report carries only the mean, which is then used as it stands.
    folder = Path(report_path).parent / "spec" / bench
    if not folder.is_dir():
        return Sigma(key, row, float(mean), count, corner, "the report's mean, no sample logs beside it")
    values = sample_values(folder, corner, count, figure)
    average = math.fsum(values) / count
    if abs(average - mean) > AGREEMENT * max(1.0, abs(mean)):
        raise YieldInputError(f"{folder}: the mean of {count} samples is {average:.6g} ps, "
                              f"but the report's {row} holds {mean:.6g} ps")
    return Sigma(key, row, average, count, corner, f"{count} sample logs in {folder}")


def read_pending(path):
    """Keys of the pending list, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise YieldInputError(f"cannot read the pending list {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise YieldInputError(f"{path}: the pending list is not text") from None
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def of_this_check(key):
    """Whether pending KEY names one of this step's rows (NAME:CHECK:ITEM, ITEM starting with the rows' prefix).

    Other listed misses of the project share NAME:CHECK, so a bare NAME:CHECK or an ITEM of only * is not this step's.
    """
    parts = key.split(":", 2)
    return (len(parts) == 3 and parts[1] == CHECK and fnmatchcase(PROJECT, parts[0])
            and parts[2].startswith(ROW_PREFIX))


def covered(key, row):
    """Whether pending KEY covers ROW; NAME and ITEM may hold *."""
    parts = key.split(":", 2)
    return of_this_check(key) and fnmatchcase(row, parts[2])


def judge(figures, pending):
    """Verdicts of the project rows, and the pending keys of this check under which nothing misses."""
    verdicts = []
    for row, limit in TABLE["rows"].items():
        listed = tuple(key for key in pending if covered(key, row))
        verdicts.append(Verdict(row, limit["figure"], figures[limit["figure"]], limit["min"], listed))

    # Find keys of this check that cover no missed row
    missed = [verdict.row for verdict in verdicts if not verdict.met]
    stale = [key for key in pending if of_this_check(key) and not any(covered(key, row) for row in missed)]
    return verdicts, stale


def status(verdict, stale):
    if not verdict.met:
        return "open" if verdict.listed else "missed"
    still = [key for key in verdict.listed if key in stale]
    return f"met, but still pending as {', '.join(still)}" if still else "met"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lilmatch.model_yield REPORT PENDING", file=sys.stderr)
        return EXIT_INPUT
    report_path, pending_path = argv

    try:
        # Read the run
        print(f"model_yield: reading {report_path}", flush=True)
        report = load_report(report_path)
        print(f"model_yield: {describe_run(report)}", flush=True)
        sigmas = {key: measured_sigma(report, report_path, key) for key in SIGMAS}
        for sigma in sigmas.values():
            print(f"model_yield: {sigma.key} = {sigma.value:.6g} ps, mean of {sigma.count} samples at "
                  f"{sigma.corner} ({sigma.row}, from {sigma.source})", flush=True)
        print(f"model_yield: reading {pending_path}", flush=True)
        pending = read_pending(pending_path)

        # Draw the curves
        model = Model(sigma_stage_ps=sigmas["sigma_stage_ps"].value,
                      sigma_arbiter_ps=sigmas["sigma_arbiter_ps"].value,
                      draws=TABLE["draws"], seed=TABLE["seed"], offset_ps=TABLE["offset_ps"])
        print(f"model_yield: drawing {model.draws} curves, seed {model.seed}, offset {model.offset_ps} ps",
              flush=True)
        figures = run(model)
    except (YieldInputError, InputError) as error:
        print(f"model_yield: ERROR: {error}", file=sys.stderr)
        return EXIT_INPUT

    # Judge the rows
    verdicts, stale = judge(figures, pending)
    for verdict in verdicts:
        print(f"model_yield: {verdict.row}: {verdict.figure} {verdict.value:.5f} (at least {verdict.least}) "
              f"at sigma_stage {model.sigma_stage_ps:.6g} ps, sigma_arbiter {model.sigma_arbiter_ps:.6g} ps: "
              f"{status(verdict, stale)}")
    for key in stale:
        print(f"model_yield: pending row {key} covers no missed row and must be removed")

    # Give the verdict
    missed = [verdict.row for verdict in verdicts if not verdict.met and not verdict.listed]
    if missed or stale:
        reasons = [f"{row} missed and not pending" for row in missed] + [f"{key} to remove" for key in stale]
        print(f"model_yield: FAIL: {'; '.join(reasons)}")
        return EXIT_FAIL
    opened = [verdict.row for verdict in verdicts if not verdict.met]
    print(f"model_yield: OPEN: {', '.join(opened)} missed and pending" if opened else "model_yield: PASS")
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
