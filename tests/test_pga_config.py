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


# Measures of the version's loop and step benches

def test_version_loop_deck_measures_as_the_amplifier_deck():
    from test_bench_measures import deck_parts
    assert deck_parts("pga/loop_dm")[2] == deck_parts("loop_dm")[2]


def test_version_step_deck_differs_only_in_its_time_step():
    # The version's step runs at 0.1 ns, which reads the same settling to 0.01 ns at half the time
    from test_bench_measures import deck_parts
    version = deck_parts("pga/step")[2]
    assert "tran 0.1n 700n" in version
    assert version.replace("tran 0.1n 700n", "tran 0.05n 700n") == deck_parts("step")[2]


def test_deck_comparison_sees_a_changed_measure(tmp_path, monkeypatch):
    import test_bench_measures
    (tmp_path / "pga").mkdir()
    for name in ("step", "pga/step"):
        text = (test_bench_measures.BENCHES / f"{name}.sp").read_text()
        if name == "pga/step":
            text = text.replace("err_rise=0.8m", "err_rise=1.6m")
        (tmp_path / f"{name}.sp").write_text(text)
    monkeypatch.setattr(test_bench_measures, "BENCHES", tmp_path)
    assert test_bench_measures.deck_parts("pga/step")[2] != test_bench_measures.deck_parts("step")[2]
