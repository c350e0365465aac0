# Sign-off configuration of the programmable-gain version

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ROOT / "signoff" / "lory_split.limits.toml"
VERSION = ROOT / "signoff" / "lory_split_pga.toml"
CODES = [1, 2, 4, 8]


def corners(path):
    """The [[corner]] tables of a configuration, by name."""
    data = tomllib.loads(path.read_text())
    found = data.get("corner")
    if not found:
        raise ValueError(f"{path.name} has no [[corner]] table")
    named = {}
    for corner in found:
        if corner["name"] in named:
            raise ValueError(f"{path.name} names corner {corner['name']} twice")
        named[corner["name"]] = corner
    return named


def test_version_corners_are_the_locked_corners():
    assert corners(VERSION) == corners(LOCKED)


def test_corner_reader_refuses_a_file_without_corners(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        corners(path)


def test_corner_reader_refuses_a_corner_named_twice(tmp_path):
    path = tmp_path / "twice.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n[[corner]]\nname = "tt"\nvdd = 1.08\n')
    with pytest.raises(ValueError):
        corners(path)


def test_a_changed_corner_is_seen(tmp_path):
    text = VERSION.read_text().replace("temp = 105", "temp = 100", 1)
    path = tmp_path / "changed.toml"
    path.write_text(text)
    assert corners(path) != corners(LOCKED)


def test_rows_at_every_code_run_all_four():
    data = tomllib.loads(VERSION.read_text())
    for row in data["spec"]:
        codes = row.get("at", {}).get("gain")
        if codes is not None and len(codes) > 1:
            assert sorted(codes) == CODES, row["name"]
