"""Shared pytest fixtures of bunker-rail's tests."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """model/bunker_rail.va compiled by openvaf into a temporary folder (fails without openvaf)."""
    out = tmp_path_factory.mktemp("va") / "bunker_rail.osdi"
    proc = subprocess.run(["openvaf", str(ROOT / "model" / "bunker_rail.va"), "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 0 and out.is_file(), proc.stdout + proc.stderr
    return out
