import math
import random
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import search_check  # noqa: E402
from search_check import COUNT, Result, SearchError  # noqa: E402

RTL = search_check.Rtl(mid=2048, half_coarse=7, half_fine=2)
STEP = 100e-6


def ideal(step=STEP):
    return [(code - 127.5) * step for code in range(256)]


def uneven(seed, step=STEP):
    rng = random.Random(seed)
    levels, level = [], 0.0
    for _ in range(256):
        levels.append(level)
        level += step * (1 + rng.uniform(-0.4, 0.4))
    middle = (levels[0] + levels[-1]) / 2
    return [value - middle for value in levels]


def distances(offset, voltages, pair):
    readings = search_check.samples(offset, [voltages[pair], voltages[pair + 1]])
    return abs(readings - RTL.mid)


# thresholds

def test_rtl_parameters_are_read():
    rtl = search_check.read_rtl()
    assert (rtl.mid, rtl.half_coarse, rtl.half_fine) == (2048, 7, 2)


def test_a_missing_rtl_parameter_is_refused(tmp_path):
    path = tmp_path / "cz_search.sv"
    path.write_text("module cz_search #(parameter int MID = 2048, parameter int HALF_FINE = 2) ();\nendmodule\n")
    with pytest.raises(SearchError):
        search_check.read_rtl(path)
    with pytest.raises(SearchError):
        search_check.read_rtl(tmp_path / "none.sv")


def test_sample_rises_with_the_bridge_voltage():
    assert list(search_check.samples(0.0, [-STEP, 0.0, STEP])) == [2048 - 14, 2048, 2048 + 14]
    assert list(search_check.samples(20e-3, [0.0, -20e-3])) == [4095, 2048]
    assert list(search_check.samples(-20e-3, [0.0])) == [0]


def test_keep_threshold_of_a_known_code():
    voltages = ideal()
    thresholds = search_check.keep_thresholds(voltages, RTL, RTL.half_coarse)
    assert thresholds[128] == pytest.approx(6.5 * COUNT - 50e-6, abs=1e-12)
    for code in (0, 100, 128, 255):
        below, above = thresholds[code] - 0.01 * COUNT, thresholds[code] + 0.01 * COUNT
        assert search_check.samples(below, [voltages[code]])[0] < RTL.mid + RTL.half_coarse
        assert search_check.samples(above, [voltages[code]])[0] >= RTL.mid + RTL.half_coarse


@pytest.mark.parametrize("voltages, pair", [(ideal(), 127), (uneven(3), 40), (uneven(4, STEP / 4), 200),
                                            (uneven(5, STEP / 4), 3)])
def test_compare_thresholds_match_a_dense_scan(voltages, pair):
    low, high = -16e-3, 16e-3
    found = search_check.compare_thresholds(voltages[pair:pair + 2], RTL, low, high)

    # the order of the pair's distances on a scan of 0.001 count around its midpoint
    middle = -(voltages[pair] + voltages[pair + 1]) / 2
    scan = middle + numpy.arange(-4000, 4001) * 0.001 * COUNT
    order = [bool(numpy.less(*distances(offset, voltages, pair)[::-1])) for offset in scan]
    changes = [(scan[index - 1] + scan[index]) / 2 for index in range(1, len(scan))
               if order[index] != order[index - 1] and abs(scan[index] - middle) < 3.9 * COUNT]
    assert changes
    near = [value for value in found if abs(value - middle) < 3.9 * COUNT]
    for change in changes:
        assert min(abs(value - change) for value in near) < 0.001 * COUNT
    assert len(near) == len(changes)


def test_compare_thresholds_of_a_flat_pair_stay_near_mid_scale():
    # a step of a hundredth of a count flips the order at every count, so only the band is tried
    voltages = numpy.array([0.0, 0.01 * COUNT])
    found = search_check.compare_thresholds(voltages, RTL, -16e-3, 16e-3)
    inner = found[abs(found) < 2000 * COUNT]
    assert 0 < len(inner) <= 2 * (2 * search_check.BAND + 2)
    assert max(abs(inner)) < (search_check.BAND + 1) * COUNT


def test_compare_thresholds_of_clipped_readings():
    # far below, both readings of a pair clip at 0 and tie; the tie ends where the upper one leaves 0
    voltages = ideal()
    found = search_check.compare_thresholds(voltages, RTL, -16e-3, 16e-3)
    edge = -2047.5 * COUNT - voltages[101]
    assert min(abs(found - edge)) < 1e-12
    assert not numpy.less(*distances(edge - 0.01 * COUNT, voltages, 100)[::-1])
    assert numpy.less(*distances(edge + 0.01 * COUNT, voltages, 100)[::-1])


def test_offsets_straddle_each_threshold_and_reach_past_the_range():
    coarse, fine = ideal(), ideal(STEP / 4)
    offsets = search_check.draw_offsets(coarse, fine, RTL)
    threshold = search_check.keep_thresholds(coarse, RTL, RTL.half_coarse)[77]
    assert min(abs(numpy.array(offsets) - threshold + 0.01 * COUNT)) < 1e-15
    assert min(abs(numpy.array(offsets) - threshold - 0.01 * COUNT)) < 1e-15
    assert offsets[0] == pytest.approx(-16e-3, abs=1e-7) and offsets[-1] == pytest.approx(16e-3, abs=1e-7)
    assert offsets == sorted(offsets)


def test_a_range_wider_than_the_grid_is_refused():
    with pytest.raises(SearchError):
        search_check.draw_offsets(ideal(130e-6), ideal(STEP / 4), RTL)


# residuals and failures

def test_residual_of_a_known_table():
    tables = [(ideal(), ideal(STEP / 4))]
    cases = [(0, 1.23e-3), (0, 0.011e-3), (0, 14e-3), (0, -14e-3)]
    results = [Result(115, 0, 1, 20), Result(127, 1, 1, 40), Result(0, 0, 1, 20), Result(255, 0, 1, 20)]
    figures, rows = search_check.evaluate(tables, cases, results)

    # 1.23 mV + V(115) = -20 uV, 0.2 coarse LSB; 11 uV + V(127) fine = -1.5 uV, 0.06 fine LSB
    assert rows[0][3] == pytest.approx(0.2, abs=1e-9)
    assert rows[1][3] == pytest.approx(0.06, abs=1e-9)
    assert figures["search_residual_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert [row[4] for row in rows] == [True, True, False, False]
    assert figures["search_outside_failures"] == 0
    assert figures["search_cases"] == 4 and figures["search_draws"] == 1


@pytest.mark.parametrize("codes", [(130, 123), (123, 130)])
def test_worst_residual_in_either_order(codes):
    tables = [(ideal(), ideal(STEP / 4))]
    cases = [(0, 0.0), (0, 0.0)]
    results = [Result(code, 0, 1, 20) for code in codes]
    figures, _ = search_check.evaluate(tables, cases, results)
    assert figures["search_residual_lsb"] == pytest.approx(4.5, abs=1e-9)


@pytest.mark.parametrize("offset, result", [
    (14e-3, Result(255, 0, 1, 20)),
    (-14e-3, Result(0, 0, 1, 20)),
    (14e-3, Result(0, 1, 1, 20)),
    (14e-3, Result(0, 0, 0, 200)),
    (0.0, Result(127, 0, 0, 200)),
])
def test_outside_and_unfinished_cases_fail(offset, result):
    tables = [(ideal(), ideal(STEP / 4))]
    figures, _ = search_check.evaluate(tables, [(0, 0.0), (0, offset)], [Result(128, 0, 1, 20), result])
    assert figures["search_outside_failures"] == 1


def test_residuals_file(tmp_path):
    tables = [(ideal(), ideal(STEP / 4))]
    _, rows = search_check.evaluate(tables, [(0, 1.23e-3)], [Result(115, 0, 1, 20)])
    search_check.write_residuals(tmp_path / "search_residuals.csv", rows)
    lines = (tmp_path / "search_residuals.csv").read_text().splitlines()
    assert lines == ["draw,offset_mv,range,code,done,cycles,residual_lsb,inside,failed",
                     "0,1.230000000,coarse,115,1,20,0.200000,1,0"]


# results and tables that must be refused

def write_results(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_results(tmp_path):
    path = write_results(tmp_path / "results.txt", ["127 1 1 41", "0 0 1 19", "end 2"])
    assert search_check.read_results(path, 2) == [Result(127, 1, 1, 41), Result(0, 0, 1, 19)]


@pytest.mark.parametrize("lines", [
    ["127 1 1 41", "0 0 1 19"],
    ["127 1 1 41", "end 1"],
    ["127 1 1 41", "0 0 1", "end 2"],
    ["127 1 1 41", "0 0 x 19", "end 2"],
    ["127 1 1 41", "256 0 1 19", "end 2"],
    ["127 2 1 41", "0 0 1 19", "end 2"],
    ["127 1 1 41", "0 0 1 0", "end 2"],
    [],
])
def test_garbled_results_are_refused(tmp_path, lines):
    with pytest.raises(SearchError):
        search_check.read_results(write_results(tmp_path / "results.txt", lines), 2)


def test_missing_results_are_refused(tmp_path):
    with pytest.raises(SearchError):
        search_check.read_results(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("tables", [
    [(ideal()[:255], ideal(STEP / 4))],
    [(ideal(), ideal(STEP / 4)[:-1] + [math.nan])],
])
def test_short_or_broken_tables_are_refused(tmp_path, tables):
    with pytest.raises(SearchError):
        search_check.check(tmp_path, tables)


def test_results_cannot_be_fewer_than_cases():
    with pytest.raises(SearchError):
        search_check.evaluate([(ideal(), ideal(STEP / 4))], [(0, 0.0), (0, 1e-3)], [Result(128, 0, 1, 20)])


# the RTL in Icarus

def test_icarus_on_a_few_offsets(tmp_path):
    tables = [(ideal(), ideal(STEP / 4)), (uneven(7), uneven(8, STEP / 4))]
    cases = [(0, 14e-3), (0, -14e-3), (0, 1.23e-3), (0, 6.01e-3), (1, 0.4e-3)]
    results = search_check.run_icarus(tmp_path, tables, cases)
    assert results[0] == Result(0, 0, 1, results[0].cycles)
    assert results[1] == Result(255, 0, 1, results[1].cycles)

    # 1.23 mV lies in the fine range's reach: fine code 127.5 - 49.2 = 78.3, so 78
    assert (results[2].range, results[2].code, results[2].done) == (1, 78, 1)
    assert (results[3].range, results[3].code, results[3].done) == (0, 67, 1)
    assert results[4].done and results[4].range == 1


def test_icarus_refuses_a_short_table(tmp_path, monkeypatch):
    def short(path, tables):
        Path(path).write_text("draws 1\n" + "1e-3\n" * 300)

    monkeypatch.setattr(search_check, "write_tables", short)
    with pytest.raises(SearchError):
        search_check.run_icarus(tmp_path, [(ideal(), ideal(STEP / 4))], [(0, 0.0)])


def test_whole_check_on_ideal_tables(tmp_path):
    figures, rows = search_check.check(tmp_path, [(ideal(), ideal(STEP / 4))])
    assert figures["search_outside_failures"] == 0
    assert 0.5 < figures["search_residual_lsb"] < 0.5 + 0.5 * COUNT / (STEP / 4) + 1e-6
    assert figures["search_cases"] == len(rows) > 1000


# the draws that the model bench sweeps

def test_bench_draws_start_with_the_card_and_the_worst_draw(tmp_path):
    import bench
    import mismatch

    card = {name: 1e-12 for name in mismatch.PARAMETERS}
    for cell, units in enumerate(mismatch.CELL_UNITS):
        card[f"i_coarse_{cell}"], card[f"i_fine_{cell}"] = units * 20e-9, units * 5e-9
    spread = mismatch.Spread(unit={"coarse": 0.02, "fine": 0.02}, common={"coarse": 0.001, "fine": 0.001},
                             unit_correlation=0.9, common_correlation=0.5, samples=20)
    relative = {"coarse": [1.0] * 19, "fine": [1.0] * 19}
    relative["fine"][18] = 1.3
    worst = mismatch.Worst(index=5, dnl=0.4, dnl_coarse=0.1, dnl_fine=0.4, relative=relative)
    record = tmp_path / "yield_draws.csv"
    mismatch.write_draws(record, ["# test"], [("ss_cold", spread, worst)])

    cards = bench.search_cards(card, "ss_cold", record)
    assert len(cards) == 2 + search_check.FURTHER_DRAWS
    assert cards[0] == card
    assert cards[1]["i_fine_18"] == pytest.approx(1.3 * 5e-9, rel=1e-12)
    assert cards[1]["i_coarse_18"] == pytest.approx(20e-9, rel=1e-12)
    assert cards[2] != card and cards[2] == bench.search_cards(card, "ss_cold", record)[2]
    with pytest.raises(bench.ModelError):
        bench.search_cards(card, "tt", record)
