"""Tests of the cz_array placement table."""

import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "cz_array.placement"
ROWS = 16
COLUMNS = 24
TILE_ROWS = 4
TILE_COLUMNS = 6
UNARY = [str(cell) for cell in range(15)]
BINARY = {"15": 8, "16": 4, "17": 2, "18": 1}
OWNERS = set(UNARY) | set(BINARY) | {"R", "S"}
CENTRE = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)


def parse(text):
    """Return the owners as rows[row][column], row 0 at the bottom."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        sites = line.split()
        if len(sites) != COLUMNS:
            raise ValueError(f"line {number}: {len(sites)} sites, expected {COLUMNS}")
        unknown = [site for site in sites if site not in OWNERS]
        if unknown:
            raise ValueError(f"line {number}: unknown owner {unknown[0]!r}")
        rows.append(sites)
    if len(rows) != ROWS:
        raise ValueError(f"{len(rows)} rows, expected {ROWS}")
    return rows[::-1]


@pytest.fixture(scope="module")
def sites():
    return parse(TABLE.read_text())


def positions(sites, owner):
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS)
            if sites[row][column] == owner]


def centroid_offset(sites, owner):
    places = positions(sites, owner)
    row = sum(place[0] for place in places) / len(places) - CENTRE[0]
    column = sum(place[1] for place in places) / len(places) - CENTRE[1]
    return row, column


def test_counts(sites):
    counts = Counter(owner for row in sites for owner in row)
    expected = {cell: 16 for cell in UNARY} | BINARY | {"R": 128, "S": 1}
    assert counts == expected
    assert sum(counts.values()) == 384


def test_tiles(sites):
    for top in range(0, ROWS, TILE_ROWS):
        for left in range(0, COLUMNS, TILE_COLUMNS):
            tile = Counter(sites[row][column]
                           for row in range(top, top + TILE_ROWS)
                           for column in range(left, left + TILE_COLUMNS))
            assert all(tile[cell] == 1 for cell in UNARY), (top, left)
            assert tile["R"] == 8, (top, left)
            assert sum(tile[cell] for cell in list(BINARY) + ["S"]) == 1, (top, left)


def test_point_symmetry(sites):
    # cell 18 has one unit, so it faces the spare
    for row in range(ROWS):
        for column in range(COLUMNS):
            owner = sites[row][column]
            mirror = sites[ROWS - 1 - row][COLUMNS - 1 - column]
            assert owner == mirror or {owner, mirror} == {"18", "S"}, (row, column, owner, mirror)


@pytest.mark.parametrize("owner", UNARY + ["R"])
def test_centroid_on_centre(sites, owner):
    row, column = centroid_offset(sites, owner)
    assert abs(row) <= 0.01 and abs(column) <= 0.01, (owner, row, column)


def test_binary_offsets(sites):
    print("\nbinary cell centroids from the core centre, in pitches (row, column):")
    for owner in BINARY:
        row, column = centroid_offset(sites, owner)
        units = BINARY[owner]
        print(f"  cell {owner}, {units} unit{'s' if units > 1 else ''}: {row:+.2f}, {column:+.2f}")


def garbled_tables():
    lines = [line for line in TABLE.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {
        "short": "\n".join(lines[:-1]),
        "narrow row": "\n".join(lines[:3] + [lines[3].rsplit(maxsplit=1)[0]] + lines[4:]),
        "unknown owner": "\n".join([lines[0].replace("R", "Q", 1)] + lines[1:]),
        "cell out of range": "\n".join([lines[0].replace(" 0 ", "19 ", 1)] + lines[1:]),
    }


@pytest.mark.parametrize("case", list(garbled_tables()))
def test_garbled_table_is_refused(case):
    with pytest.raises(ValueError):
        parse(garbled_tables()[case])


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")
@pytest.mark.parametrize("case", list(garbled_tables()))
def test_layout_reader_refuses_garbled_table(case, tmp_path):
    table = tmp_path / "garbled.placement"
    table.write_text(garbled_tables()[case] + "\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"source {ROOT / 'layout' / 'placement.tcl'}\nread_placement {table}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "expected" in result.stderr or "unknown owner" in result.stderr


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")
def test_layout_reader_accepts_table(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"source {ROOT / 'layout' / 'placement.tcl'}\n"
                      f"puts [llength [concat {{*}}[read_placement {TABLE}]]]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == str(ROWS * COLUMNS)
