import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "array.py"

# loaded under another name, since "array" is also a standard module
# the scripts import their shared reader from beside them, as they do when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("array_measure", SCRIPT)
array_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_measure)

COARSE_UNIT = 19.6e-9
FINE_UNIT = COARSE_UNIT / 4
TIGHT = 1e-9


def ideal(unit):
    return [units * unit for units in array_measure.CELL_UNITS]


def with_units(currents, cell, units, unit):
    changed = list(currents)
    changed[cell] = units * unit
    return changed


def write_currents(path, currents, cells=None):
    cells = range(len(currents)) if cells is None else cells
    lines = [" cell              current          "]
    lines += [f" {cell:.10e}  {current:.10e} " for cell, current in zip(cells, currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, coarse, fine):
    write_currents(tmp_path / "coarse.dat", coarse)
    write_currents(tmp_path / "fine.dat", fine)
    paths = {"coarse": tmp_path / "coarse.dat", "fine": tmp_path / "fine.dat"}
    return dict(array_measure.measure(paths))


def run_script(directory):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# Known answer

def test_ideal_field(tmp_path):
    figures = run(tmp_path, ideal(COARSE_UNIT), ideal(FINE_UNIT))
    for name in ("dnl_lsb", "dnl_coarse_lsb", "dnl_fine_lsb", "inl_coarse_lsb", "inl_fine_lsb"):
        assert figures[name] == pytest.approx(0.0, abs=TIGHT)
    assert figures["unit_coarse_na"] == pytest.approx(19.6, rel=1e-9)
    assert figures["unit_fine_na"] == pytest.approx(4.9, rel=1e-9)


def test_one_unary_cell_a_unit_high(tmp_path):
    # The span grows to 256 units, so the LSB is 256/255 of a unit. Code 16
    # turns on the first unary cell (17 units) and drops the binary 15, a
    # step of 2 units, and the INL peaks there at 239/256.
    coarse = with_units(ideal(COARSE_UNIT), 0, 17, COARSE_UNIT)
    figures = run(tmp_path, coarse, ideal(FINE_UNIT))

    assert figures["dnl_coarse_lsb"] == pytest.approx(254 / 256, abs=TIGHT)
    assert figures["inl_coarse_lsb"] == pytest.approx(239 / 256, abs=TIGHT)
    assert figures["dnl_lsb"] == figures["dnl_coarse_lsb"]
    assert figures["unit_coarse_na"] == pytest.approx(19.6 * 256 / 255, rel=1e-9)


def test_script_prints_figures(tmp_path):
    write_currents(tmp_path / "coarse.dat", with_units(ideal(COARSE_UNIT), 0, 17, COARSE_UNIT))
    write_currents(tmp_path / "fine.dat", ideal(FINE_UNIT))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr

    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {
        "dnl_lsb", "dnl_coarse_lsb", "dnl_fine_lsb", "inl_coarse_lsb", "inl_fine_lsb",
        "unit_coarse_na", "unit_fine_na",
    }
    assert float(printed["dnl_lsb"]) == pytest.approx(254 / 256, abs=1e-5)


# Factor of 2

def test_doubled_currents_change_only_the_unit(tmp_path):
    coarse = with_units(ideal(COARSE_UNIT), 3, 15, COARSE_UNIT)
    single = run(tmp_path, coarse, ideal(FINE_UNIT))
    double = run(tmp_path, [2 * current for current in coarse], ideal(FINE_UNIT))

    assert double["unit_coarse_na"] == pytest.approx(2 * single["unit_coarse_na"], rel=1e-12)
    for name in ("dnl_lsb", "dnl_coarse_lsb", "inl_coarse_lsb"):
        assert double[name] == pytest.approx(single[name], abs=TIGHT)
    assert single["dnl_coarse_lsb"] > 0.5


def test_one_unit_cell_at_twice_its_weight(tmp_path):
    # Code 1 then steps 2 units and code 2 steps none (the 2-unit cell
    # replaces the doubled one), so the worst DNL is a missing code of -1 LSB.
    fine = with_units(ideal(FINE_UNIT), 18, 2, FINE_UNIT)
    figures = run(tmp_path, ideal(COARSE_UNIT), fine)

    assert figures["dnl_fine_lsb"] == pytest.approx(1.0, abs=TIGHT)
    assert figures["dnl_coarse_lsb"] == pytest.approx(0.0, abs=TIGHT)


# Worst range picked in both orders

@pytest.mark.parametrize("worse", ["coarse", "fine"])
def test_worse_range_is_picked(tmp_path, worse):
    high = with_units(ideal(COARSE_UNIT), 0, 17, COARSE_UNIT)
    low = with_units(ideal(COARSE_UNIT), 15, 8.2, COARSE_UNIT)
    coarse, fine = (high, low) if worse == "coarse" else (low, high)
    figures = run(tmp_path, coarse, [current / 4 for current in fine])
    better = "fine" if worse == "coarse" else "coarse"

    assert figures[f"dnl_{worse}_lsb"] == pytest.approx(254 / 256, abs=TIGHT)
    assert 0.1 < figures[f"dnl_{better}_lsb"] < 0.5
    assert figures["dnl_lsb"] == figures[f"dnl_{worse}_lsb"]


# Missing or garbled input

@pytest.fixture
def good_dir(tmp_path):
    write_currents(tmp_path / "coarse.dat", ideal(COARSE_UNIT))
    write_currents(tmp_path / "fine.dat", ideal(FINE_UNIT))
    return tmp_path


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(good_dir):
    (good_dir / "fine.dat").unlink()
    result = run_script(good_dir)
    assert result.returncode != 0
    assert "fine.dat" in result.stderr
    assert result.stdout == ""


def test_no_folder():
    result = run_script(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_empty_file(good_dir):
    (good_dir / "coarse.dat").write_text("")
    result = run_script(good_dir)
    assert result.returncode != 0
    assert "empty" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("row", [
    " 1.0000000000e+00  3.13.75e-07 ",
    " 1.0000000000e+00  abc ",
    " one  3.1375000000e-07 ",
    " 1.0000000000e+00  nan ",
    " 1.0000000000e+00  inf ",
    " 1.0000000000e+00 ",
    " 1.0000000000e+00  3.1375000000e-07  5.0 ",
    " 2.0000000000e+00  3.1375000000e-07 ",
])
def test_garbled_row(good_dir, row):
    replace_line(good_dir / "coarse.dat", 2, row)
    result = run_script(good_dir)
    assert result.returncode != 0
    assert "coarse.dat:3" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("count, message", [(18, "18 cells"), (20, "more than 19")])
def test_wrong_cell_count(good_dir, count, message):
    currents = (ideal(FINE_UNIT) * 2)[:count]
    write_currents(good_dir / "fine.dat", currents)
    with pytest.raises(array_measure.ArrayError, match=message):
        array_measure.measure({"coarse": good_dir / "coarse.dat", "fine": good_dir / "fine.dat"})


def test_dead_field(good_dir):
    write_currents(good_dir / "coarse.dat", [0.0] * 19)
    with pytest.raises(array_measure.ArrayError, match="not above"):
        array_measure.measure({"coarse": good_dir / "coarse.dat", "fine": good_dir / "fine.dat"})
