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
    return dict(transfer.measure(tmp_path / "coarse.dat", tmp_path / "fine.dat"))


# Known answers

def test_ideal_ngspice_files():
    figures = dict(transfer.measure(CASES / "ideal" / "coarse.dat", CASES / "ideal" / "fine.dat"))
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
        transfer.measure(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_truncated_file(good_dir):
    write_sweep(good_dir / "coarse.dat", ideal(COARSE_STEP)[:255])
    with pytest.raises(transfer.TransferError, match="255 codes"):
        transfer.measure(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_extra_row(good_dir):
    write_sweep(good_dir / "fine.dat", ideal(FINE_STEP) + [4e-3])
    with pytest.raises(transfer.TransferError, match="more than 256"):
        transfer.measure(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_empty_file(good_dir):
    (good_dir / "coarse.dat").write_text("")
    with pytest.raises(transfer.TransferError, match="empty"):
        transfer.measure(good_dir / "coarse.dat", good_dir / "fine.dat")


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
        transfer.measure(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_codes_not_from_zero(good_dir):
    write_sweep(good_dir / "fine.dat", ideal(FINE_STEP), codes=range(1, 257))
    with pytest.raises(transfer.TransferError, match="expected"):
        transfer.measure(good_dir / "coarse.dat", good_dir / "fine.dat")


def test_flat_sweep(good_dir):
    write_sweep(good_dir / "coarse.dat", [1e-3] * 256)
    with pytest.raises(transfer.TransferError, match="zero span"):
        transfer.measure(good_dir / "coarse.dat", good_dir / "fine.dat")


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


def test_script_prints_figures(tmp_path):
    write_sweep(tmp_path / "coarse.dat", with_step(ideal(COARSE_STEP), 100, 2.0))
    write_sweep(tmp_path / "fine.dat", ideal(FINE_STEP))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr

    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {
        "dnl_coarse_lsb", "dnl_fine_lsb", "inl_coarse_lsb", "inl_fine_lsb",
        "fs_pos_mv", "fs_neg_mv", "fs_fine_pos_mv", "fs_fine_neg_mv",
        "range_ratio", "missing_codes",
    }
    assert float(printed["dnl_coarse_lsb"]) == pytest.approx(254 / 256, abs=1e-5)
    assert float(printed["fs_pos_mv"]) == pytest.approx(12.85, abs=1e-5)
    assert printed["missing_codes"] == "0"


def test_script_takes_file_arguments(tmp_path):
    result = run_script(None, "--coarse", str(CASES / "ideal" / "coarse.dat"),
                        "--fine", str(CASES / "ideal" / "fine.dat"))
    assert result.returncode == 0, result.stderr
    assert "range_ratio = 4" in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    write_sweep(tmp_path / "coarse.dat", ideal(COARSE_STEP))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "fine.dat" in result.stderr
    assert result.stdout == ""


def test_script_fails_without_folder():
    result = run_script(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
