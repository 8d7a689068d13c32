"""Shared test set-up"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def kit():
    from shivga.kit import get_kit
    return get_kit()


@pytest.fixture(scope="session")
def tables(kit):
    """The tables that `make tables` built; a test that needs them fails without them."""
    from shivga.gmid import Tables
    folder = ROOT / os.environ.get("SHIVGA_BUILD", "build") / "gmid"
    if not (folder / ".done").is_file() and not list(folder.glob("*.npz")):
        pytest.fail(f"no gm/ID tables in {folder}; run make tables first")
    return Tables(folder, kit)


@pytest.fixture(scope="session")
def resistors(kit):
    from shivga.design import passives
    return passives.characterise(kit, ROOT / "build" / "gmid")


@pytest.fixture(scope="session")
def corners():
    from shivga.kit import load_corners
    return load_corners(ROOT / "signoff" / "opamp.limits.toml")


@pytest.fixture(scope="session")
def design(tables, resistors, corners):
    """The op-amp block sized for the default specification."""
    from shivga.design import lota
    from shivga.design.opamp import OpampSpec, size
    print("sizing the op-amp block for the default specification")
    return size(tables, OpampSpec(), resistors, corners, lota.budget_for(tables, lota.LotaSpec(), resistors, corners))
