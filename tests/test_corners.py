"""The drawn blocks' corners file against the locked corners of the specification."""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def corners(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return table.get("kind"), table.get("kit"), table.get("corner", [])


def test_corners_file_equals_the_locked_corners():
    kind, kit, shared = corners(ROOT / "signoff" / "corners.toml")
    locked_kind, locked_kit, locked = corners(ROOT / "signoff" / "gemsa_array.limits.toml")
    assert (kind, kit) == (locked_kind, locked_kit)
    assert len(locked) == 3
    assert shared == locked


@pytest.mark.parametrize("name", ["gemsa_buf", "gemsa_bias", "gemsa_tapsel", "gemsa_lsbsw", "gemsa_pdls"])
def test_block_configurations_include_the_corners_file(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        assert tomllib.load(handle).get("include") == "signoff/corners.toml"
