import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from kadcell.capmap import MapError, offsets, read_map, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STAGE = ROOT / "design" / "arrays" / "mim_array.map"


def check(path, *extra):
    return subprocess.run([sys.executable, "-m", "kadcell.capmap", str(path), *extra],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("name", ["mim_array", "mim_array_small", "mim_array_large"])
def test_committed_maps_pass(name):
    result = check(ROOT / "design" / "arrays" / f"{name}.map")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "capmap: PASS" in result.stdout


def test_stage_map_report():
    result = check(STAGE)
    assert "20 groups, 7 rows x 15 columns" in result.stdout
    assert "pc      cpc      sump        10   0.000   0.000" in result.stdout
    assert "worst group p0: 0.000 pitch, limit 0.010" in result.stdout


def test_one_unit_moved_fails():
    result = check(CASES / "mim_moved.map")
    assert result.returncode == 1
    assert "FAIL group pc centroid is 0.100 pitch off the array centre (dx -0.100, dy 0.000)" in result.stderr


def test_limit_edges():
    # the moved unit puts pc exactly 0.1 pitch off, and an error equal to the limit is within it
    assert check(CASES / "mim_moved.map", "--limit", "0.0999").returncode == 1
    assert check(CASES / "mim_moved.map", "--limit", "0.1").returncode == 0
    assert check(CASES / "mim_moved.map", "--limit", "0.1001").returncode == 0


@pytest.mark.parametrize("case, message", [
    ("mim_unknown_token.map", "mim_unknown_token.map:6: unknown token 'pb'"),
    ("mim_ragged.map", "mim_ragged.map:6: row of 2 units, the first row has 3"),
    ("mim_no_top.map", "mim_no_top.map:3: group na has no top-plate net"),
    ("nokit_missing.map", "nokit_missing.map: no such map file"),
])
def test_garbled_maps_fail(case, message):
    result = check(CASES / case)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("group a ca top\nrow a\n", "no dummy line"),
    ("dummy . vss\nrow .\n", "no group lines"),
    ("group a ca top\ndummy . vss\n", "no rows"),
    ("group a ca top\ngroup b cb top\ndummy . vss\nrow a .\n", "group b has no units"),
    ("group a ca top\ngroup a cb top\ndummy . vss\nrow a\n", "token a is declared twice"),
    ("group a ca top\ngroup b ca top\ndummy . vss\nrow a b\n", "net ca is already a bottom-plate net"),
    ("group a ca top\ndummy . top\nrow a .\n", "net top is already a top-plate net"),
    ("group a ca top\ndummy . vss\ncolumn a\n", "unknown line 'column'"),
    ("group a Ca top\ndummy . vss\nrow a\n", "'Ca' is not a net name"),
    ("group a ca top extra\ndummy . vss\nrow a\n", "a group line needs a token"),
])
def test_malformed_lines_fail(tmp_path, text, message):
    path = tmp_path / "bad.map"
    path.write_text(text)
    with pytest.raises(MapError, match=message):
        read_map(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "bad.map"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(MapError, match="not a text file"):
        read_map(path)


@pytest.mark.parametrize("case", ["mim_worst_first.map", "mim_worst_last.map"])
def test_worst_group_in_either_order(case):
    found = offsets(read_map(CASES / case))
    errors = {offset.group.token: (offset.dx, offset.dy) for offset in found}
    assert errors == {"a": (0, 1), "b": (Fraction(-1, 2), 0)}
    assert worst(found).group.token == "a"
    result = check(CASES / case, "--limit", "0.5")
    assert result.returncode == 1
    assert "FAIL group a centroid is 1.000 pitch" in result.stderr


def test_negative_limit_is_refused():
    result = check(STAGE, "--limit", "-0.1")
    assert result.returncode == 2
    assert "must be zero or more" in result.stderr


def test_rows_count_from_the_bottom():
    capmap = read_map(CASES / "mim_worst_first.map")
    assert capmap.units("a") == [(2, 2)]
    assert capmap.units("b") == [(1, 1), (2, 1)]
