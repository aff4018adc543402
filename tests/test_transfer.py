import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "transfer.py"
CASES = Path(__file__).resolve().parent / "cases"

# the scripts import their shared reader from beside them, as they do when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("transfer", SCRIPT)
transfer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transfer)

COARSE_STEP = 100e-6
FINE_STEP = 25e-6
TIGHT = 1e-6


def ideal(step):
    return [(k - 127.5) * step for k in range(256)]


def with_step(voltages, code, factor):
    """Scale the step into one code and carry the change up to code 255."""
    step = voltages[code] - voltages[code - 1]
    shift = step * (factor - 1)
    return voltages[:code] + [value + shift for value in voltages[code:]]


def with_bow(voltages, peak_lsb, step):
    bow = peak_lsb * step / (127 * 128)
    return [value + bow * k * (255 - k) for k, value in enumerate(voltages)]


def write_sweep(path, voltages, codes=None):
    codes = range(len(voltages)) if codes is None else codes
    lines = [" v-sweep         vbridge        "]
    lines += [f" {code:.8e} {value: .8e} " for code, value in zip(codes, voltages)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, coarse, fine):
    write_sweep(tmp_path / "coarse.dat", coarse)
    write_sweep(tmp_path / "fine.dat", fine)
    return dict(transfer.measure_sweeps(tmp_path / "coarse.dat", tmp_path / "fine.dat"))


# Known answers

def test_ideal_ngspice_files():
    figures = dict(transfer.measure_sweeps(CASES / "ideal" / "coarse.dat", CASES / "ideal" / "fine.dat"))
    assert figures["fs_pos_mv"] == pytest.approx(12.75, abs=1e-9)
    assert figures["fs_neg_mv"] == pytest.approx(-12.75, abs=1e-9)
    assert figures["fs_fine_pos_mv"] == pytest.approx(3.1875, abs=1e-9)
    assert figures["fs_fine_neg_mv"] == pytest.approx(-3.1875, abs=1e-9)
    assert figures["range_ratio"] == pytest.approx(4.0, abs=1e-9)
    assert figures["missing_codes"] == 0
    for name in ("dnl_coarse_lsb", "dnl_fine_lsb", "inl_coarse_lsb", "inl_fine_lsb"):
        assert figures[name] == pytest.approx(0.0, abs=1e-9)


def test_doubled_step_and_bow(tmp_path):
    # Doubling the step into code 100 makes the span 256 ideal steps, so the
    # end-point LSB is 256/255 of a step. DNL there is 2 * 255/256 - 1 and INL
    # peaks at code 100 with (255 - 100)/256.
    coarse = with_step(ideal(COARSE_STEP), 100, 2.0)
    fine = with_bow(ideal(FINE_STEP), -0.4, FINE_STEP)
    figures = run(tmp_path, coarse, fine)

    assert figures["dnl_coarse_lsb"] == pytest.approx(254 / 256, abs=TIGHT)
    assert figures["inl_coarse_lsb"] == pytest.approx(155 / 256, abs=TIGHT)
    assert figures["inl_fine_lsb"] == pytest.approx(0.4, abs=TIGHT)
    assert figures["dnl_fine_lsb"] == pytest.approx(254 * 0.4 / (127 * 128), abs=TIGHT)
    assert figures["fs_pos_mv"] == pytest.approx(12.85, abs=1e-9)
    assert figures["fs_neg_mv"] == pytest.approx(-12.75, abs=1e-9)
    assert figures["fs_fine_pos_mv"] == pytest.approx(3.1875, abs=1e-9)
    assert figures["fs_fine_neg_mv"] == pytest.approx(-3.1875, abs=1e-9)
    assert figures["range_ratio"] == pytest.approx(25.6 / 6.375, abs=TIGHT)
    assert figures["missing_codes"] == 0


def test_ranges_swapped(tmp_path):
    coarse = with_step(ideal(COARSE_STEP), 100, 2.0)
    fine = with_bow(ideal(FINE_STEP), -0.4, FINE_STEP)
    figures = run(tmp_path, fine, coarse)

    assert figures["dnl_fine_lsb"] == pytest.approx(254 / 256, abs=TIGHT)
    assert figures["dnl_coarse_lsb"] == pytest.approx(254 * 0.4 / (127 * 128), abs=TIGHT)
    assert figures["inl_fine_lsb"] == pytest.approx(155 / 256, abs=TIGHT)
    assert figures["inl_coarse_lsb"] == pytest.approx(0.4, abs=TIGHT)
    assert figures["fs_pos_mv"] == pytest.approx(3.1875, abs=1e-9)
    assert figures["range_ratio"] == pytest.approx(6.375 / 25.6, abs=TIGHT)


def test_reversed_sweep(tmp_path):
    coarse = ideal(COARSE_STEP)[::-1]
    figures = run(tmp_path, coarse, ideal(FINE_STEP))

    assert figures["fs_pos_mv"] == pytest.approx(-12.75, abs=1e-9)
    assert figures["fs_neg_mv"] == pytest.approx(12.75, abs=1e-9)
    assert figures["range_ratio"] == pytest.approx(-4.0, abs=TIGHT)
    assert figures["missing_codes"] == 255


# Worst case picked in either order

@pytest.mark.parametrize("first, second, worst", [
    (1.6, 0.3, 0.7),
    (1.8, 0.6, 0.8),
    (0.3, 1.6, 0.7),
    (0.6, 1.8, 0.8),
])
def test_worst_dnl_sign(tmp_path, first, second, worst):
    # The two errors nearly cancel in the span, so the LSB moves by (first + second - 2)/255
    voltages = with_step(with_step(ideal(COARSE_STEP), 60, first), 200, second)
    lsb = (255 + first + second - 2) / 255
    expected = max(abs(first / lsb - 1), abs(second / lsb - 1))
    figures = run(tmp_path, voltages, ideal(FINE_STEP))

    assert expected == pytest.approx(worst, abs=0.01)
    assert figures["dnl_coarse_lsb"] == pytest.approx(expected, abs=TIGHT)
    assert figures["dnl_fine_lsb"] == pytest.approx(0.0, abs=TIGHT)


@pytest.mark.parametrize("peak", [0.7, -0.7])
def test_worst_inl_sign(tmp_path, peak):
    fine = with_bow(ideal(FINE_STEP), peak, FINE_STEP)
    figures = run(tmp_path, ideal(COARSE_STEP), fine)

    assert figures["inl_fine_lsb"] == pytest.approx(0.7, abs=TIGHT)
    assert figures["inl_coarse_lsb"] == pytest.approx(0.0, abs=TIGHT)


def test_inl_worst_of_both_signs(tmp_path):
    # An S-shaped error peaks at +0.3 LSB near code 64 and at -0.6 LSB near code 192
    voltages = ideal(COARSE_STEP)
    voltages[64] += 0.3 * COARSE_STEP
    voltages[192] -= 0.6 * COARSE_STEP
    figures = run(tmp_path, voltages, ideal(FINE_STEP))
    assert figures["inl_coarse_lsb"] == pytest.approx(0.6, abs=TIGHT)

    voltages = ideal(COARSE_STEP)
    voltages[64] -= 0.6 * COARSE_STEP
    voltages[192] += 0.3 * COARSE_STEP
    figures = run(tmp_path, voltages, ideal(FINE_STEP))
    assert figures["inl_coarse_lsb"] == pytest.approx(0.6, abs=TIGHT)


# Missing codes

def test_negative_step_is_missing_code(tmp_path):
    coarse = with_step(ideal(COARSE_STEP), 128, -0.5)
    figures = run(tmp_path, coarse, ideal(FINE_STEP))
    assert figures["missing_codes"] == 1


def test_missing_codes_add_over_ranges(tmp_path):
    coarse = with_step(ideal(COARSE_STEP), 128, -0.5)
    fine = with_step(ideal(FINE_STEP), 16, 0.0)
    figures = run(tmp_path, coarse, fine)
    assert figures["missing_codes"] == 2


# Inputs that must fail

@pytest.fixture
def good_dir(tmp_path):
    write_sweep(tmp_path / "coarse.dat", ideal(COARSE_STEP))
    write_sweep(tmp_path / "fine.dat", ideal(FINE_STEP))
    return tmp_path


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(good_dir):
    (good_dir / "fine.dat").unlink()
    with pytest.raises(transfer.TransferError, match="cannot read"):
        transfer.measure_sweeps(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_truncated_file(good_dir):
    write_sweep(good_dir / "coarse.dat", ideal(COARSE_STEP)[:255])
    with pytest.raises(transfer.TransferError, match="255 codes"):
        transfer.measure_sweeps(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_extra_row(good_dir):
    write_sweep(good_dir / "fine.dat", ideal(FINE_STEP) + [4e-3])
    with pytest.raises(transfer.TransferError, match="more than 256"):
        transfer.measure_sweeps(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_empty_file(good_dir):
    (good_dir / "coarse.dat").write_text("")
    with pytest.raises(transfer.TransferError, match="empty"):
        transfer.measure_sweeps(good_dir / "coarse.dat", good_dir / "fine.dat")


@pytest.mark.parametrize("row", [
    " 1.00000000e+00 -1.26.500000e-02 ",
    " 1.00000000e+00 abc ",
    " one -1.26500000e-02 ",
    " 1.00000000e+00 nan ",
    " 1.00000000e+00 inf ",
    " 1.00000000e+00 ",
    " 1.00000000e+00 -1.26500000e-02 5.0 ",
    " 2.00000000e+00 -1.26500000e-02 ",
    " 1.50000000e+00 -1.26500000e-02 ",
])
def test_garbled_row(good_dir, row):
    replace_line(good_dir / "coarse.dat", 2, row)
    with pytest.raises(transfer.TransferError):
        transfer.measure_sweeps(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_codes_not_from_zero(good_dir):
    write_sweep(good_dir / "fine.dat", ideal(FINE_STEP), codes=range(1, 257))
    with pytest.raises(transfer.TransferError, match="expected"):
        transfer.measure_sweeps(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_flat_sweep(good_dir):
    write_sweep(good_dir / "coarse.dat", [1e-3] * 256)
    with pytest.raises(transfer.TransferError, match="zero span"):
        transfer.measure_sweeps(good_dir / "coarse.dat", good_dir / "fine.dat")


# Forming the transfer from its basis codes

UNARY = 16
CELLS = [UNARY] * 15 + [8, 4, 2, 1]


def cell_sweep(step, cells=CELLS, pair=None):
    """Offset-binary bridge voltage of every code for cells of the given unit counts.

    pair = (cell, code_bit, extra_units) adds units to a unary cell whenever a low code bit is set too,
    a cell that follows both nibbles.
    """
    voltages = []
    for code in range(256):
        upper, units = code >> 4, 0
        on = [index < upper for index in range(15)] + [bool(code >> bit & 1) for bit in (3, 2, 1, 0)]
        for index, (count, steered) in enumerate(zip(cells, on)):
            if pair and index == pair[0] and code >> pair[1] & 1:
                count += pair[2]
            units += count if steered else -count
        voltages.append(units * step / 2)
    return voltages


def table_of(voltages, codes):
    return {code: voltages[code] for code in codes}


def write_table(path, table):
    lines = [" code             vdiff            "]
    lines += [f" {code:.10e} {value: .10e} " for code, value in table.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


BASIS = list(transfer.BASIS)
DIRECT = [255, 170, 127, 85, 15]


def test_basis_is_twenty_codes():
    assert BASIS == [0, 1, 2, 4, 8] + [16 * m for m in range(1, 16)]


def test_sum_of_nibbles_is_formed_exactly():
    # any f(upper) + g(lower) with g linear in the bits, not only a DAC's
    upper = [0.3 * m * m - 1.1 * m for m in range(16)]
    weights = [0.7, -0.2, 1.9, 0.05]
    voltages = [upper[code >> 4] + sum(w for bit, w in enumerate(weights) if code >> bit & 1) + 4.2
                for code in range(256)]
    formed = transfer.form(table_of(voltages, BASIS))
    assert max(abs(a - b) for a, b in zip(formed, voltages)) < 1e-12
    error = transfer.superposition_error(dict(enumerate(voltages)), formed, 1.0)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_cell_on_both_nibbles_gives_a_check():
    # unary cell 5 carries two more units while bit 0 is set: codes 96 and up with bit 0 set move by
    # 2 units on the outp side, and codes below 96 with bit 0 set by 2 units on the outn side
    clean = cell_sweep(COARSE_STEP)
    faulty = cell_sweep(COARSE_STEP, pair=(5, 0, 2))
    table = table_of(faulty, BASIS + DIRECT)
    formed = transfer.form(table)
    lsb = (formed[-1] - formed[0]) / 255
    error = transfer.superposition_error(table, formed, lsb)
    # the formed value of an odd code takes its bit-0 step at code 1, where cell 5 is off
    expected = max(abs(faulty[code] - formed[code]) for code in DIRECT) / lsb
    assert expected > 1.0
    assert error == pytest.approx(expected, rel=1e-9)
    assert transfer.superposition_error(table_of(clean, BASIS + DIRECT), transfer.form(table_of(clean, BASIS + DIRECT)), lsb) \
        == pytest.approx(0.0, abs=1e-9)


def test_no_direct_codes_no_check():
    voltages = cell_sweep(COARSE_STEP)
    table = table_of(voltages, BASIS)
    assert transfer.superposition_error(table, transfer.form(table), 1.0) is None


def test_formed_figures_equal_the_full_sweep(tmp_path):
    coarse = cell_sweep(COARSE_STEP, cells=[16] * 6 + [17] + [16] * 8 + [8, 4, 2, 1])
    fine = cell_sweep(FINE_STEP, cells=[16] * 15 + [8, 4, 3, 1])
    write_sweep(tmp_path / "coarse.dat", coarse)
    write_sweep(tmp_path / "fine.dat", fine)
    swept = dict(transfer.measure_sweeps(tmp_path / "coarse.dat", tmp_path / "fine.dat"))
    formed = dict(transfer.measure(write_table(tmp_path / "coarse_basis.dat", table_of(coarse, BASIS)),
                                   write_table(tmp_path / "fine_basis.dat", table_of(fine, BASIS))))
    for name, value in swept.items():
        assert formed[name] == pytest.approx(value, abs=1e-9), name
    assert "superposition_check_lsb" not in formed


def test_doubled_one_unit_cell(tmp_path):
    # code c is c + (c & 1) units: 256 units of span, steps of 2 into odd codes and 0 into even ones
    coarse = cell_sweep(COARSE_STEP, cells=[16] * 15 + [8, 4, 2, 2])
    figures = dict(transfer.measure(write_table(tmp_path / "c.dat", table_of(coarse, BASIS)),
                                    write_table(tmp_path / "f.dat", table_of(cell_sweep(FINE_STEP), BASIS))))
    assert figures["dnl_coarse_lsb"] == pytest.approx(1.0, abs=TIGHT)
    assert figures["missing_codes"] == 127
    assert figures["dnl_fine_lsb"] == pytest.approx(0.0, abs=TIGHT)
    assert figures["fs_pos_mv"] == pytest.approx(12.8, abs=1e-9)
    assert figures["fs_neg_mv"] == pytest.approx(-12.8, abs=1e-9)
    assert figures["range_ratio"] == pytest.approx(25.6 / 6.375, abs=TIGHT)


@pytest.mark.parametrize("cell, bit", [(5, 0), (11, 3)])
def test_check_is_the_worse_range_in_either_order(tmp_path, cell, bit):
    small = cell_sweep(FINE_STEP, pair=(cell, bit, 1))
    large = cell_sweep(COARSE_STEP, pair=(cell, bit, 3))
    codes = BASIS + DIRECT
    single = dict(transfer.measure(write_table(tmp_path / "a.dat", table_of(small, codes)),
                                   write_table(tmp_path / "b.dat", table_of(cell_sweep(FINE_STEP), codes))))
    worse = dict(transfer.measure(write_table(tmp_path / "a.dat", table_of(large, codes)),
                                  write_table(tmp_path / "b.dat", table_of(cell_sweep(FINE_STEP), codes))))
    both = dict(transfer.measure(write_table(tmp_path / "a.dat", table_of(small, codes)),
                                 write_table(tmp_path / "b.dat", table_of(large, codes))))
    swapped = dict(transfer.measure(write_table(tmp_path / "a.dat", table_of(large, codes)),
                                    write_table(tmp_path / "b.dat", table_of(small, codes))))
    assert worse["superposition_check_lsb"] > 2 * single["superposition_check_lsb"] > 0
    assert both["superposition_check_lsb"] == pytest.approx(worse["superposition_check_lsb"], rel=1e-9)
    assert swapped["superposition_check_lsb"] == pytest.approx(worse["superposition_check_lsb"], rel=1e-9)


# Basis tables that must fail

@pytest.fixture
def tables(tmp_path):
    codes = BASIS + DIRECT
    write_table(tmp_path / "coarse_basis.dat", table_of(cell_sweep(COARSE_STEP), codes))
    write_table(tmp_path / "fine_basis.dat", table_of(cell_sweep(FINE_STEP), codes))
    return tmp_path


def measure_tables(folder):
    return transfer.measure(folder / "coarse_basis.dat", folder / "fine_basis.dat")


@pytest.mark.parametrize("missing", [0, 8, 128, 240])
def test_missing_basis_code(tables, missing):
    codes = [code for code in BASIS + DIRECT if code != missing]
    write_table(tables / "fine_basis.dat", table_of(cell_sweep(FINE_STEP), codes))
    with pytest.raises(transfer.TransferError, match=f"basis codes missing: {missing}"):
        measure_tables(tables)


@pytest.mark.parametrize("row", [
    " 1.0000000000e+00 -1.26.5e-02 ",
    " 1.0000000000e+00 nan ",
    " 1.5000000000e+00 -1.2e-02 ",
    " 2.5600000000e+02 -1.2e-02 ",
    " -1.0000000000e+00 -1.2e-02 ",
    " 1.0000000000e+00 ",
    " 1.0000000000e+00 -1.2e-02 3 ",
    " 0.0000000000e+00 -1.2e-02 ",
])
def test_garbled_table_row(tables, row):
    replace_line(tables / "coarse_basis.dat", 2, row)
    with pytest.raises(transfer.TransferError):
        measure_tables(tables)


def test_empty_table(tables):
    (tables / "fine_basis.dat").write_text("")
    with pytest.raises(transfer.TransferError, match="empty"):
        measure_tables(tables)


def test_direct_codes_in_one_range_only(tables):
    write_table(tables / "fine_basis.dat", table_of(cell_sweep(FINE_STEP), BASIS))
    with pytest.raises(transfer.TransferError, match="one range only"):
        measure_tables(tables)


def test_different_direct_codes(tables):
    write_table(tables / "fine_basis.dat", table_of(cell_sweep(FINE_STEP), BASIS + [255, 170]))
    with pytest.raises(transfer.TransferError, match="different direct codes"):
        measure_tables(tables)


# As a bench post step

def run_script(directory, *args):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_script_prints_figures_and_writes_the_formed_sweeps(tables):
    write_table(tables / "coarse_basis.dat",
                table_of(cell_sweep(COARSE_STEP, pair=(5, 0, 2)), BASIS + DIRECT))
    result = run_script(tables)
    assert result.returncode == 0, result.stderr

    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {
        "dnl_coarse_lsb", "dnl_fine_lsb", "inl_coarse_lsb", "inl_fine_lsb",
        "fs_pos_mv", "fs_neg_mv", "fs_fine_pos_mv", "fs_fine_neg_mv",
        "range_ratio", "missing_codes", "superposition_check_lsb",
    }
    assert float(printed["superposition_check_lsb"]) > 1.0
    assert float(printed["fs_fine_pos_mv"]) == pytest.approx(3.1875, abs=1e-5)
    # code 1's step takes cell 5's two extra units to outn, so every formed odd code equals the even one below
    assert printed["missing_codes"] == "128"

    formed = transfer.read_sweep(tables / "fine.dat")
    assert formed == pytest.approx(cell_sweep(FINE_STEP), abs=1e-15)
    assert len(transfer.read_sweep(tables / "coarse.dat")) == 256


def test_script_takes_file_arguments():
    result = run_script(None, "--coarse", str(CASES / "ideal" / "coarse.dat"),
                        "--fine", str(CASES / "ideal" / "fine.dat"))
    assert result.returncode == 0, result.stderr
    assert "range_ratio = 4" in result.stdout
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["superposition_check_lsb"]) < 1e-9


def test_script_fails_on_missing_file(tmp_path):
    write_table(tmp_path / "coarse_basis.dat", table_of(cell_sweep(COARSE_STEP), BASIS))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "fine_basis.dat" in result.stderr
    assert result.stdout == ""


def test_script_fails_without_folder():
    result = run_script(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
