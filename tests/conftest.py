"""Shared test fixtures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    """One Magic device cache for the whole session."""
    return tmp_path_factory.mktemp("devices")


def log(message):
    print(f"  .. {message}", flush=True)
