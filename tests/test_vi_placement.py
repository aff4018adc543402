"""Tests of the cz_vi stripe table."""

import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "cz_vi.placement"
SCRIPT = ROOT / "layout" / "cz_vi.tcl"
STRIPES = 34
SEGMENTS = ["R1", "R2", "R3", "R4"]
DIVIDER = [f"R{unit}" for unit in range(5, 17)]
OWNER = re.compile(r"^(dummy|R([1-9]|1[0-6]))$")
CENTRE = (STRIPES - 1) / 2


def parse(text):
    """Return the stripe owners left to right."""
    stripes = []
    for line in text.splitlines():
        stripes.extend(line.split("#", 1)[0].split())
    unknown = [owner for owner in stripes if not OWNER.match(owner)]
    if unknown:
        raise ValueError(f"unknown stripe owner {unknown[0]!r}")
    if len(stripes) != STRIPES:
        raise ValueError(f"{len(stripes)} stripes, expected {STRIPES}")
    odd = {owner: count for owner, count in Counter(stripes).items() if count != 2}
    if odd:
        owner, count = next(iter(odd.items()))
        raise ValueError(f"{owner} has {count} stripes, expected 2")
    if stripes[0] != "dummy" or stripes[-1] != "dummy":
        raise ValueError("the end stripes must be the dummies")
    return stripes


@pytest.fixture(scope="module")
def stripes():
    return parse(TABLE.read_text())


def centroid_offset(stripes, owners):
    places = [index for index, owner in enumerate(stripes) if owner in owners]
    return sum(places) / len(places) - CENTRE


def test_counts(stripes):
    counts = Counter(stripes)
    assert sum(counts[owner] for owner in SEGMENTS) == 8
    assert sum(counts[owner] for owner in DIVIDER) == 24
    assert counts["dummy"] == 2
    assert len(stripes) == STRIPES


def test_string_in_the_middle(stripes):
    middle = stripes[13:21]
    assert middle == ["R1", "R2", "R3", "R4", "R4", "R3", "R2", "R1"]


def test_divider_on_both_sides(stripes):
    left = [owner for owner in stripes[:13] if owner in DIVIDER]
    right = [owner for owner in stripes[21:] if owner in DIVIDER]
    assert sorted(left) == sorted(DIVIDER) and sorted(right) == sorted(DIVIDER)


@pytest.mark.parametrize("segment", SEGMENTS)
def test_segment_centroid_on_centre(stripes, segment):
    assert abs(centroid_offset(stripes, {segment})) <= 0.01


def test_divider_centroid_on_centre(stripes):
    assert abs(centroid_offset(stripes, set(DIVIDER))) <= 0.01


@pytest.mark.parametrize("unit", DIVIDER)
def test_divider_unit_centroid_on_centre(stripes, unit):
    assert abs(centroid_offset(stripes, {unit})) <= 0.01


def test_centroid_sees_an_offset():
    # R1 moved one stripe outward on the right: its centroid is half a pitch off
    shifted = ["dummy"] + DIVIDER[::-1] + ["R1", "R2", "R3", "R4", "R4", "R3", "R2", "R5", "R1"] \
        + DIVIDER[1:] + ["dummy"]
    assert centroid_offset(parse(" ".join(shifted)), {"R1"}) == pytest.approx(0.5)
    assert centroid_offset(parse(" ".join(shifted)), {"R5"}) == pytest.approx(-0.5)


def garbled_tables():
    stripes = parse(TABLE.read_text())
    return {
        "short": " ".join(stripes[:-1]),
        "unknown owner": " ".join(["dummy", "R17"] + stripes[2:]),
        "segment three times": " ".join(stripes[:14] + ["R1"] + stripes[15:]),
        "dummy inside": " ".join([stripes[1], "dummy"] + stripes[2:]),
        "empty": "# nothing\n",
    }


@pytest.mark.parametrize("case", list(garbled_tables()))
def test_garbled_table_is_refused(case):
    with pytest.raises(ValueError):
        parse(garbled_tables()[case])


def run_reader(table, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"source {SCRIPT}\nputs [llength [read_stripes {table}]]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


@pytest.mark.parametrize("case", list(garbled_tables()))
def test_layout_reader_refuses_garbled_table(case, tmp_path):
    table = tmp_path / "garbled.placement"
    table.write_text(garbled_tables()[case] + "\n")
    result = run_reader(table, tmp_path)
    assert result.returncode != 0
    assert "expected" in result.stderr or "unknown stripe owner" in result.stderr \
        or "end stripes" in result.stderr


def test_layout_reader_accepts_table(tmp_path):
    result = run_reader(TABLE, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(STRIPES)
