"""Tests of the cz_ota placement table, read through the layout script's own reader."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "cz_ota.placement"
SCRIPT = ROOT / "layout" / "cz_ota.tcl"


def run_reader(table, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(
        f"source {SCRIPT}\n"
        f"set table [read_placement {table}]\n"
        "foreach sites [dict get $table quad] {puts \"quad $sites\"}\n"
        "puts \"load [dict get $table load]\"\n"
    )
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    result = run_reader(TABLE, tmp_path_factory.mktemp("reader"))
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    return {
        "quad": [row[1:] for row in rows if row[0] == "quad"],
        "load": [row[1:] for row in rows if row[0] == "load"][0],
    }


def sites(rows, owners):
    """(column, row) of every site of the owners; columns count the active pitch."""
    return [(column, number) for number, row in enumerate(rows)
            for column, owner in enumerate(row) if owner in owners]


def centroid_offset(rows, owner):
    """Offset of an owner's centroid from the centre of all active sites, in pitches."""
    active = sites(rows, {"A", "B"})
    mine = sites(rows, {owner})
    centre = [sum(axis) / len(active) for axis in zip(*active)]
    centroid = [sum(axis) / len(mine) for axis in zip(*mine)]
    return [mean - middle for mean, middle in zip(centroid, centre)]


def test_quad_shape(table):
    assert table["quad"] == [
        ["dummy", "A", "B", "B", "A", "dummy"],
        ["dummy", "B", "A", "A", "B", "dummy"],
    ]


@pytest.mark.parametrize("owner", ["A", "B"])
def test_quad_centroid_on_centre(table, owner):
    for offset in centroid_offset(table["quad"], owner):
        assert abs(offset) <= 0.01


@pytest.mark.parametrize("owner", ["A", "B"])
def test_load_centroid_on_centre(table, owner):
    (offset, _), = [centroid_offset([table["load"]], owner)]
    assert abs(offset) <= 0.01


def test_load_interdigitated(table):
    active = [owner for owner in table["load"] if owner != "dummy"]
    runs = sum(1 for left, right in zip(active, active[1:]) if left == right)
    assert runs <= 1


def test_centroid_sees_an_offset():
    # the top row as ABAB moves A a quarter pitch left and B as far right
    shifted = [["dummy", "A", "B", "A", "B", "dummy"], ["dummy", "B", "A", "A", "B", "dummy"]]
    assert centroid_offset(shifted, "A")[0] == pytest.approx(-0.25)
    assert centroid_offset(shifted, "B")[0] == pytest.approx(0.25)


def garbled_tables():
    text = TABLE.read_text()
    return {
        "row too short": text.replace("quad dummy A B B A dummy", "quad dummy A B B dummy"),
        "unknown owner": text.replace("quad dummy B A A B dummy", "quad dummy B A C B dummy"),
        "three As in a row": text.replace("quad dummy B A A B dummy", "quad dummy A A A B dummy"),
        "dummy inside": text.replace("quad dummy A B B A dummy", "quad dummy A dummy B A dummy"),
        "no end dummy": text.replace("quad dummy A B B A dummy", "quad A A B B A dummy"),
        "unknown group": text.replace("load dummy", "tail dummy"),
        "no load row": "\n".join(line for line in text.splitlines() if not line.startswith("load")),
        "empty": "# nothing\n",
    }


@pytest.mark.parametrize("case", list(garbled_tables()))
def test_layout_reader_refuses_garbled_table(case, tmp_path):
    table = tmp_path / "garbled.placement"
    table.write_text(garbled_tables()[case] + "\n")
    result = run_reader(table, tmp_path)
    assert result.returncode != 0
    assert "expected" in result.stderr or "unknown" in result.stderr \
        or "dummies" in result.stderr or "dummy inside" in result.stderr
