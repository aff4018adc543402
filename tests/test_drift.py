import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import temperature  # noqa: E402

UNIT = {"coarse": 19.6e-9, "fine": 4.9e-9}
COEFFICIENT = -500e-6
CENTRE = 22.5


def unit_at(scale, temperature, coefficient=COEFFICIENT):
    return UNIT[scale] * (1 + coefficient * (temperature - CENTRE))


def write_wave(path, zero, full, tail=0.0, stop=drift.STOP):
    """Code 0, then code 255 from the code edge, the second level still moving by tail at the end."""
    lines = [" time vdiff"]
    step = drift.STOP / 600
    for index in range(round(stop / step) + 1):
        time = index * step
        if time <= drift.CODE_EDGE:
            value = zero
        else:
            value = full + tail * (time - drift.STOP) / drift.HOLD_READ
        lines.append(f" {time:.10e} {value:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, coefficient=COEFFICIENT, sign=1.0):
    for temperature_c in drift.TEMPERATURES:
        for scale in drift.RANGES:
            half = 255 * unit_at(scale, temperature_c, coefficient) * drift.BRIDGE_OHM
            write_wave(folder / drift.wave_name(scale, temperature_c), -sign * half, sign * half)
    return folder


# known answers

def test_names_carry_the_temperature():
    assert drift.names("unit_coarse_na")[-40] == "unit_coarse_na_m40"
    assert drift.names("correction_mv")[85] == "correction_mv_85"
    assert drift.wave_name("fine", -15) == "fine_m15.dat"


def test_unit_currents_correction_and_coefficient(tmp_path):
    figures = drift.measure(write_run(tmp_path))
    assert figures["unit_coarse_na_m40"] == pytest.approx(unit_at("coarse", -40) * 1e9, rel=1e-6)
    assert figures["unit_fine_na_85"] == pytest.approx(unit_at("fine", 85) * 1e9, rel=1e-6)
    assert figures["correction_mv_10"] == pytest.approx(255 * unit_at("coarse", 10) * 2.5e3 * 1e3, rel=1e-6)
    assert figures["drift_coarse_ppm_k"] == pytest.approx(-500, rel=1e-6)
    assert figures["drift_fine_ppm_k"] == pytest.approx(-500, rel=1e-6)


def test_coefficient_keeps_its_sign_and_size():
    rising = {temperature_c: 100 * (1 + 300e-6 * (temperature_c - CENTRE)) for temperature_c in drift.TEMPERATURES}
    assert drift.coefficient_ppm(rising) == pytest.approx(300, rel=1e-9)
    # the fit's centre, not the coldest point, is the reference
    assert drift.coefficient_ppm({0: 90.0, 20: 110.0}) == pytest.approx(1e4)


def test_change_in_lsb_runs_from_cold_to_hot():
    correction = {85: 12.05, -40: 12.80, 10: 12.55}
    assert drift.change_lsb(correction, 98.0) == pytest.approx(-750 / 98)


def test_window_mean_of_a_ramp():
    times = [0.0, 1.0, 4.0]
    values = [0.0, 1.0, 4.0]
    assert drift.window_mean(times, values, 0.5, 3.5, "ramp") == pytest.approx(2.0)


# missing or garbled inputs

def test_swapped_outputs_fail(tmp_path):
    with pytest.raises(drift.DriftError, match="at or below code 0"):
        drift.measure(write_run(tmp_path, sign=-1.0))


def test_unsettled_hold_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / drift.wave_name("fine", 60)
    write_wave(path, -3e-3, 3e-3, tail=2e-6)
    with pytest.raises(drift.DriftError, match="not settled"):
        drift.measure(tmp_path)


def test_short_waveform_fails(tmp_path):
    write_run(tmp_path)
    write_wave(tmp_path / drift.wave_name("coarse", 35), -12e-3, 12e-3, stop=drift.STOP * 0.9)
    with pytest.raises(drift.DriftError, match="does not cover"):
        drift.measure(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / drift.wave_name("coarse", -15)).unlink()
    with pytest.raises(drift.DriftError, match="coarse_m15.dat"):
        drift.measure(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / drift.wave_name("fine", 10)
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(drift.DriftError, match="not a number"):
        drift.measure(tmp_path)


def test_missing_figure_fails():
    figures = {name: 19.6 for name in drift.names("unit_coarse_na").values()}
    del figures["unit_coarse_na_60"]
    with pytest.raises(drift.DriftError, match="no figure unit_coarse_na_60"):
        drift.series(figures.get, "unit_coarse_na")


def test_coefficient_needs_two_temperatures():
    with pytest.raises(drift.DriftError):
        drift.coefficient_ppm({27: 19.6})
    with pytest.raises(drift.DriftError):
        drift.change_lsb({-40: 12.8, 85: 12.0}, 0.0)


# the deck

def test_deck_runs_every_temperature_in_both_ranges():
    text = temperature.deck("header.spice", "cells.spice", ROOT / "catchzero.spice")
    assert text.splitlines()[0].startswith("* ")
    assert "set num_threads=1" in text
    assert [line for line in text.splitlines() if line.startswith("option temp=")] == \
        [f"option temp={temperature_c}" for temperature_c in drift.TEMPERATURES]
    assert text.count("tran ") == 2 * len(drift.TEMPERATURES)
    for arm in ("Rbridge_pt vbridge outp 5k", "Rbridge_nb outn 0 5k", "Cpga_p outp 0 5p", "Rvref vref_source vref 1k",
                "Rrange range_drive range 1k", "Rcode7 code_drive code7 1k"):
        assert arm in text


def test_bench_refuses_another_corner(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62"}.items():
        monkeypatch.setitem(os.environ, name, value)
    assert temperature.main() == 1
    monkeypatch.delitem(os.environ, "SIGNOFF_HEADER")
    assert temperature.main() == 1
