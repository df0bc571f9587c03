"""Fine stage floorplan script: area by part and picture."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, log

SCRIPT = ROOT / "doc" / "vdl_fine_floorplan.py"
BUILT = ROOT / "build" / "gds" / "vdl_fine.gds"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, timeout=300)


def parts(text):
    found = {}
    for line in text.splitlines():
        if "um2 (plan" in line:
            name, rest = line.removeprefix("floorplan: ").split("  ", 1)
            found[name.strip()] = float(rest.split()[0])
    return found


def test_area_by_part_against_the_cells(tmp_path):
    assert BUILT.is_file(), "build/gds/vdl_fine.gds is missing; run make build first"
    log("drawing the floorplan of the built fine stage")
    done = run("--png", str(tmp_path / "floorplan.png"), "--width", "400")
    assert done.returncode == 0, done.stdout
    found = parts(done.stdout)
    assert sorted(found) == sorted(["lines", "arbiters", "bias and decoupling", "rings and margins"])
    assert (tmp_path / "floorplan.png").stat().st_size > 1000

    # Compare with the block's box and 16 arbiter cells, read apart from the script
    layout = db.Layout()
    layout.read(str(BUILT))
    block = layout.cell("vdl_fine").dbbox()
    arbiter = layout.cell("arbiter").dbbox()
    log(f"parts {found}, block {block.area():.1f} um2, arbiter {arbiter.area():.2f} um2")
    assert sum(found.values()) == pytest.approx(block.area(), abs=2.0)
    assert found["arbiters"] == pytest.approx(16 * arbiter.area(), abs=1.0)
    assert 0 < found["bias and decoupling"] < found["lines"]


def test_missing_gds_fails(tmp_path):
    done = run("--gds", str(tmp_path / "none.gds"), "--png", str(tmp_path / "x.png"))
    assert done.returncode == 2 and "missing" in done.stdout


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a gds file")
    done = run("--gds", str(garbled), "--png", str(tmp_path / "x.png"))
    assert done.returncode == 2 and "not a readable GDS" in done.stdout and not (tmp_path / "x.png").exists()


def test_gds_without_the_block_fails(tmp_path):
    other = tmp_path / "other.gds"
    layout = db.Layout()
    layout.create_cell("something")
    layout.write(str(other))
    done = run("--gds", str(other), "--png", str(tmp_path / "x.png"))
    assert done.returncode == 2 and "no cell vdl_fine" in done.stdout
