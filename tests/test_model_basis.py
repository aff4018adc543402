import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import bench  # noqa: E402
import transfer  # noqa: E402

LSB = 1e-4
HOLD = bench.HOLD_US * 1e-6


def pwl_points(text):
    body = re.fullmatch(r"PWL\((.*)\)", text).group(1).split()
    return [(float(time), 1 if value == "{vdd}" else 0) for time, value in zip(body[::2], body[1::2])]


def level_at(points, time):
    """The pin's level at a time, ramps read at their far end to catch a late edge."""
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def ideal_table(slots, offset=0.0):
    """Bridge voltage of code k as (2 k - 255) LSB, plus an offset on code 127."""
    return {code: (2 * code - 255) * LSB + (offset if code == 127 else 0.0) for code in slots}


def write_table(path, table):
    lines = ["code vdiff"] + [f"{code:.8e} {value:.12e}" for code, value in table.items()]
    path.write_text("\n".join(lines) + "\n")


def test_slots_hold_every_basis_code_then_the_direct_codes():
    slots = bench.code_slots()
    assert slots[:len(transfer.BASIS)] == list(transfer.BASIS)
    assert slots[len(transfer.BASIS):] == [255, 170, 127, 85, 15]


@pytest.mark.parametrize("moment", [0.5, 0.999])
def test_pins_spell_each_slot_code(moment):
    slots = bench.code_slots()
    pins = [pwl_points(bench.bit_waveform(bit, slots, bench.HOLD_US)) for bit in range(bench.CODE_BITS)]
    for index, code in enumerate(slots):
        time = (index + moment) * HOLD
        read = sum(level_at(points, time) << bit for bit, points in enumerate(pins))
        assert read == code, f"slot {index} at {time:g} s"


def test_edges_are_one_nanosecond_and_at_slot_starts():
    points = pwl_points(bench.bit_waveform(7, bench.code_slots(), bench.HOLD_US))
    rises = [(first, second) for first, second in zip(points, points[1:]) if first[1] != second[1]]
    assert rises
    for (start, _), (end, _) in rises:
        assert end - start == pytest.approx(1e-9)
        assert start / HOLD == pytest.approx(round(start / HOLD))


def test_agreement_and_superposition_of_a_known_table(tmp_path):
    slots = bench.code_slots()
    for name in bench.RANGES:
        write_table(tmp_path / f"{name}.dat", ideal_table(slots, offset=0.3 * 2 * LSB if name == "fine" else 0.0))
    tables = bench.transistor_tables(tmp_path)

    figures = bench.superposition(tables)
    assert figures["superposition_error_coarse_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["superposition_error_fine_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert figures["superposition_error_lsb"] == pytest.approx(0.3, rel=1e-6)

    model = tmp_path / "model"
    model.mkdir()
    for name in bench.RANGES:
        voltages = [(2 * code - 255) * LSB for code in range(transfer.CODES)]
        if name == "coarse":
            voltages[200] += 0.4 * 2 * LSB
        transfer.write_sweep(model / f"{name}.dat", voltages)
    figures = bench.agreement(model, tables)
    assert figures["error_coarse_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert figures["error_fine_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_lsb"] == pytest.approx(0.4, rel=1e-6)


def test_a_missing_direct_code_is_refused(tmp_path):
    slots = bench.code_slots()
    for name in bench.RANGES:
        write_table(tmp_path / f"{name}.dat", ideal_table(slots[:-1] if name == "coarse" else slots))
    with pytest.raises(bench.ModelError, match="coarse"):
        bench.transistor_tables(tmp_path)


def test_a_garbled_table_is_refused(tmp_path):
    slots = bench.code_slots()
    write_table(tmp_path / "coarse.dat", ideal_table(slots))
    (tmp_path / "fine.dat").write_text("code vdiff\n0 0.1\nseven 0.2\n")
    with pytest.raises(transfer.TransferError):
        bench.transistor_tables(tmp_path)


def test_a_reversed_range_is_refused(tmp_path):
    slots = bench.code_slots()
    for name in bench.RANGES:
        write_table(tmp_path / f"{name}.dat", {code: -value for code, value in ideal_table(slots).items()})
    with pytest.raises(bench.ModelError, match="span is not positive"):
        bench.superposition(bench.transistor_tables(tmp_path))
