import importlib.util
import json
import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("cz_yield", ROOT / "scripts" / "yield.py")
yield_script = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = yield_script
spec.loader.exec_module(yield_script)

YieldError = yield_script.YieldError
Figures = yield_script.Figures
CELL_UNITS = yield_script.CELL_UNITS
LIMITS = yield_script.Limits(dnl=0.5, inl=1.0, missing=0, correction_mv=10.0, samples=3)
STEP = 100e-6


def ideal_sweep(step=STEP):
    return [(code - 127.5) * step for code in range(256)]


def figures(dnl_coarse=0.1, dnl_fine=0.1, inl_coarse=0.2, inl_fine=0.2, missing=0, correction_mv=12.0):
    return Figures(dnl_coarse, dnl_fine, inl_coarse, inl_fine, missing, correction_mv, correction_mv)


# judging one draw

def test_judge_ideal():
    result = yield_script.judge(ideal_sweep(), ideal_sweep(STEP / 4))
    assert result.dnl == pytest.approx(0, abs=1e-9)
    assert result.inl == pytest.approx(0, abs=1e-9)
    assert result.missing == 0
    assert result.correction_mv == pytest.approx(12.75, abs=1e-9)
    assert not any(yield_script.failures(result, LIMITS).values())


@pytest.mark.parametrize("top, bottom, correction", [(12.0e-3, -12.75e-3, 12.0), (12.75e-3, -11.0e-3, 11.0)])
def test_correction_is_the_smaller_side(top, bottom, correction):
    sweep = [bottom + (top - bottom) * code / 255 for code in range(256)]
    assert yield_script.judge(sweep, ideal_sweep(STEP / 4)).correction_mv == pytest.approx(correction, abs=1e-9)


def test_judge_reversed_sweep_fails():
    result = yield_script.judge(ideal_sweep()[::-1], ideal_sweep(STEP / 4))
    verdict = yield_script.failures(result, LIMITS)
    assert result.missing == 255
    assert verdict["missing_code"] and verdict["correction"]


def test_judge_flat_sweep_fails():
    with pytest.raises(YieldError):
        yield_script.judge([0.0] * 256, ideal_sweep())


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_worse_range_in_either_order(first, second):
    assert figures(dnl_coarse=first, dnl_fine=second).dnl == 0.3
    assert figures(inl_coarse=first, inl_fine=second).inl == 0.3


def test_limits_hold_at_their_value():
    assert not any(yield_script.failures(figures(dnl_coarse=0.5, inl_fine=1.0, correction_mv=10.0), LIMITS).values())
    verdict = yield_script.failures(figures(dnl_fine=0.5001, inl_coarse=1.0001, correction_mv=9.999, missing=1),
                                    LIMITS)
    assert all(verdict.values())


# summary and histogram

def test_summary_counts():
    draws = [figures(), figures(dnl_coarse=0.6), figures(inl_fine=1.2, dnl_fine=0.7), figures(correction_mv=9.5)]
    for order in (draws, draws[::-1]):
        summary = yield_script.summarise("tt", order, LIMITS)
        assert summary["draws"] == 4
        assert summary["yield_pct"] == pytest.approx(25.0)
        assert summary["dnl_fail_draws"] == 2
        assert summary["inl_fail_draws"] == 1
        assert summary["correction_fail_draws"] == 1
        assert summary["missing_code_draws"] == 0
        assert summary["dnl_median_lsb"] == pytest.approx(0.35)
        assert summary["dnl_max_lsb"] == pytest.approx(0.7)


def test_histogram_bins():
    results = {"tt": [figures(dnl_coarse=value, dnl_fine=0) for value in (0.01, 0.02, 0.05)],
               "ff_hot": [figures(dnl_coarse=0.15, dnl_fine=0.19)]}
    rows = yield_script.histogram(results, width=0.02)
    tt = [row for row in rows if row[0] == "tt"]
    ff_hot = [row for row in rows if row[0] == "ff_hot"]

    # the same ten bins at both corners, and a value on an edge goes up
    assert [(low, high) for _, low, high, _ in tt] == [(low, high) for _, low, high, _ in ff_hot]
    assert len(tt) == 10 and tt[0][1] == 0 and tt[-1][2] == pytest.approx(0.2)
    assert [count for *_, count in tt][:3] == [1, 1, 1]
    assert sum(count for *_, count in tt) == 3
    assert [count for *_, count in ff_hot][9] == 1


def test_csv_files(tmp_path):
    header = yield_script.provenance("abc", "python3 scripts/yield.py")
    summaries = [yield_script.summarise("tt", [figures()], LIMITS), yield_script.not_run("ss_cold")]
    yield_script.write_yield_csv(tmp_path / "yield.csv", header, summaries)
    lines = (tmp_path / "yield.csv").read_text().splitlines()
    assert [line for line in lines if line.startswith("#")] == header
    assert lines[3] == ",".join(yield_script.YIELD_HEADER)
    assert lines[4] == "tt,1,100.00,0,0,0,0,0.1000,0.1000"
    assert lines[5] == "ss_cold,0,,,,,,,"

    yield_script.write_histogram_csv(tmp_path / "yield_dnl.csv", header,
                                     yield_script.histogram({"tt": [figures()]}, width=0.02))
    lines = (tmp_path / "yield_dnl.csv").read_text().splitlines()
    assert lines[3] == ",".join(yield_script.HISTOGRAM_HEADER)
    assert lines[4:] == ["tt,0.00,0.02,0", "tt,0.02,0.04,0", "tt,0.04,0.06,0", "tt,0.06,0.08,0",
                         "tt,0.08,0.10,0", "tt,0.10,0.12,1"]


# the wide wrdata file of a deck

def write_columns(path, columns, codes=None):
    codes = range(len(columns[0])) if codes is None else codes
    rows = [" ".join([f"{code:.12e}"] + [f"{column[index]:.12e}" for column in columns])
            for index, code in enumerate(codes)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_columns(tmp_path):
    columns = [ideal_sweep(), ideal_sweep(2 * STEP), ideal_sweep(-STEP)]
    read = yield_script.read_columns(write_columns(tmp_path / "coarse.dat", columns), 3)
    for ours, theirs in zip(read, columns, strict=True):
        assert ours == pytest.approx(theirs, abs=1e-15)


@pytest.mark.parametrize("garble", ["short", "column", "index", "text", "nan", "count"])
def test_read_columns_garbled(tmp_path, garble):
    columns = [ideal_sweep(), ideal_sweep(2 * STEP)]
    path = write_columns(tmp_path / "coarse.dat", columns)
    lines = path.read_text().splitlines()
    if garble == "short":
        lines = lines[:-1]
    elif garble == "column":
        lines[10] = " ".join(lines[10].split()[:-1])
    elif garble == "index":
        lines[10], lines[11] = lines[11], lines[10]
    elif garble == "text":
        lines[20] = lines[20].replace(lines[20].split()[1], "vdiff0")
    elif garble == "nan":
        lines[20] = lines[20].replace(lines[20].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(YieldError):
        yield_script.read_columns(path, 3 if garble == "count" else 2)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(YieldError):
        yield_script.read_columns(tmp_path / "absent.dat", 2)


# the characterised model card

def ideal_card():
    parameters = {name: 1e-12 for name in yield_script.PARAMETERS}
    for cell, units in enumerate(CELL_UNITS):
        parameters[f"i_coarse_{cell}"] = units * 20e-9
        parameters[f"i_fine_{cell}"] = units * 5e-9
    return parameters


def test_read_card(tmp_path):
    parameters = ideal_card()
    yield_script.bench.write_parameters(tmp_path / "card.spice", parameters, "tt")
    assert yield_script.read_card(tmp_path / "card.spice") == pytest.approx(parameters, rel=1e-8)


@pytest.mark.parametrize("garble", ["missing", "unknown", "text", "model", "negative"])
def test_read_card_garbled(tmp_path, garble):
    path = tmp_path / "card.spice"
    yield_script.bench.write_parameters(path, ideal_card(), "tt")
    text = path.read_text()
    if garble == "missing":
        text = text.replace("+ i_fine_3=", "* i_fine_3=")
    elif garble == "unknown":
        text += "+ i_fine_19=1e-9\n"
    elif garble == "text":
        text = text.replace("+ g_vref=1e-12", "+ g_vref=abc")
    elif garble == "model":
        text = text.replace("catchzero_model catchzero", "catchzero_model resistor")
    elif garble == "negative":
        text = text.replace("+ i_coarse_18=2e-08", "+ i_coarse_18=-2e-08")
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(YieldError):
        yield_script.read_card(path)


def test_read_card_missing_file(tmp_path):
    with pytest.raises(YieldError):
        yield_script.read_card(tmp_path / "absent.spice")


# the transistor samples of a sign-off run

def write_values(path, samples=3, rows=("dnl_coarse", "dnl_fine", "full_scale_positive"), value="0.2"):
    lines = ["row,where,value,unit,netlist", "dnl_coarse,tt,0.01,LSB,schematic"]
    for row in rows:
        lines += [f"{row},tt sample {sample},{value if sample == 2 else 0.1 * sample},LSB,schematic"
                  for sample in range(1, samples + 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_transistor_samples(tmp_path):
    samples = yield_script.read_transistor_samples(write_values(tmp_path / "values.csv"), 3)
    assert samples["dnl_coarse"] == pytest.approx([0.1, 0.2, 0.3])
    assert samples["full_scale_positive"] == pytest.approx([0.1, 0.2, 0.3])


@pytest.mark.parametrize("arguments", [
    {"samples": 2},
    {"rows": ("dnl_coarse", "full_scale_positive")},
    {"value": "n/a"},
    {"value": "inf"},
])
def test_read_transistor_samples_garbled(tmp_path, arguments):
    with pytest.raises(YieldError):
        yield_script.read_transistor_samples(write_values(tmp_path / "values.csv", **arguments), 3)


def test_read_transistor_samples_twice(tmp_path):
    path = write_values(tmp_path / "values.csv")
    path.write_text(path.read_text() + "dnl_fine,tt sample 1,0.4,LSB,schematic\n")
    with pytest.raises(YieldError):
        yield_script.read_transistor_samples(path, 3)


def test_read_transistor_samples_missing_or_headless(tmp_path):
    with pytest.raises(YieldError):
        yield_script.read_transistor_samples(tmp_path / "absent.csv", 3)
    (tmp_path / "values.csv").write_text("dnl_coarse tt 0.1\n")
    with pytest.raises(YieldError):
        yield_script.read_transistor_samples(tmp_path / "values.csv", 3)


# spreads from the field's samples

def nominal_field():
    return {"coarse": [units * 20e-9 for units in CELL_UNITS], "fine": [units * 5e-9 for units in CELL_UNITS]}


def sample(common, residuals):
    """The nominal field scaled by common factors, with residuals on some cells."""
    currents = {}
    for name, currents_nominal in nominal_field().items():
        currents[name] = [current * (1 + common[name]) * (1 + residuals.get(name, {}).get(cell, 0))
                          for cell, current in enumerate(currents_nominal)]
    return currents


def test_spread_known_answer():
    # Cells 0 and 1 have 16 units each, so +x and -x leave the total alone and
    # scale to 4x. Two samples give 2 x 18 degrees of freedom.
    x = 0.01
    runs = [
        sample({"coarse": 0.01, "fine": 0.01}, {"coarse": {0: x, 1: -x}, "fine": {0: x / 2, 1: -x / 2}}),
        sample({"coarse": -0.01, "fine": 0.01}, {}),
    ]
    spread = yield_script.estimate_spread(nominal_field(), runs)
    assert spread.unit["coarse"] == pytest.approx(math.sqrt(2 * (4 * x) ** 2 / 36), rel=1e-9)
    assert spread.unit["fine"] == pytest.approx(spread.unit["coarse"] / 2, rel=1e-9)
    assert spread.unit_correlation == pytest.approx(1.0, abs=1e-9)
    assert spread.common["coarse"] == pytest.approx(0.01, rel=1e-9)
    assert spread.common_correlation == pytest.approx(0.0, abs=1e-9)


def test_spread_needs_samples_with_mismatch():
    with pytest.raises(YieldError):
        yield_script.estimate_spread(nominal_field(), [sample({"coarse": 0.01, "fine": 0.01}, {})])
    with pytest.raises(YieldError):
        yield_script.estimate_spread(nominal_field(), [sample({"coarse": 0, "fine": 0}, {})] * 3)


def write_field(folder, name, currents):
    (folder / name).mkdir(parents=True)
    for rangename, values in currents.items():
        lines = [" cell              current          "]
        lines += [f" {cell:.10e}  {value:.10e} " for cell, value in enumerate(values)]
        (folder / name / f"{rangename}.dat").write_text("\n".join(lines) + "\n")


def test_field_runs_missing_sample(tmp_path):
    write_field(tmp_path, "tt", nominal_field())
    write_field(tmp_path, "tt_sample_1", sample({"coarse": 0.01, "fine": 0.01}, {}))
    nominal, runs = yield_script.field_runs(tmp_path, "tt", 1)
    assert runs[0]["coarse"][0] == pytest.approx(16 * 20e-9 * 1.01, rel=1e-9)
    with pytest.raises(YieldError):
        yield_script.field_runs(tmp_path, "tt", 2)


def test_draws_follow_the_spread():
    spread = yield_script.Spread(unit={"coarse": 0.02, "fine": 0.03}, common={"coarse": 0.001, "fine": 0.002},
                                 unit_correlation=0.9, common_correlation=0.5, samples=20)
    nominal = ideal_card()
    rng = random.Random(7)
    runs = []
    for _ in range(2000):
        drawn = yield_script.draw_parameters(nominal, spread, rng)
        runs.append({name: [drawn[f"i_{name}_{cell}"] for cell in range(19)] for name in ("coarse", "fine")})
        assert drawn["g_coarse_3"] == nominal["g_coarse_3"]

    field = {name: [nominal[f"i_{name}_{cell}"] for cell in range(19)] for name in ("coarse", "fine")}
    estimate = yield_script.estimate_spread(field, runs)
    assert estimate.unit["coarse"] == pytest.approx(0.02, rel=0.03)
    assert estimate.unit["fine"] == pytest.approx(0.03, rel=0.03)
    assert estimate.unit_correlation == pytest.approx(0.9, abs=0.02)
    assert estimate.common["coarse"] == pytest.approx(0.001, rel=0.06)
    assert estimate.common["fine"] == pytest.approx(0.002, rel=0.06)
    assert estimate.common_correlation == pytest.approx(0.5, abs=0.05)


def test_draws_repeat_with_the_seed():
    spread = yield_script.Spread(unit={"coarse": 0.02, "fine": 0.02}, common={"coarse": 0.001, "fine": 0.001},
                                 unit_correlation=1.0, common_correlation=1.0, samples=20)
    first = yield_script.draw_parameters(ideal_card(), spread, random.Random(3))
    second = yield_script.draw_parameters(ideal_card(), spread, random.Random(3))
    assert first == second


# the record of spreads and worst draws

def recorded_spread():
    return yield_script.Spread(unit={"coarse": 0.02, "fine": 0.03}, common={"coarse": 0.001, "fine": 0.002},
                               unit_correlation=0.9, common_correlation=-0.5, samples=20)


@pytest.mark.parametrize("order", [(0.2, 0.45, 0.3), (0.3, 0.45, 0.2)])
def test_worst_draw_in_either_order(order):
    nominal = ideal_card()
    cards = [dict(nominal) for _ in order]
    cards[1]["i_fine_4"] *= 1.05
    results = [figures(dnl_coarse=value, dnl_fine=0.1) for value in order]
    worst = yield_script.worst_draw(nominal, cards, results)
    assert worst.index == 1 and worst.dnl == 0.45 and worst.dnl_fine == 0.1
    assert worst.relative["fine"][4] == pytest.approx(1.05, rel=1e-12)
    assert worst.relative["coarse"][4] == pytest.approx(1.0, rel=1e-12)


def test_draws_record_round_trip(tmp_path):
    nominal = ideal_card()
    drawn = yield_script.draw_parameters(nominal, recorded_spread(), random.Random(5))
    worst = yield_script.Worst(index=17, dnl=0.41, dnl_coarse=0.41, dnl_fine=0.2,
                               relative=yield_script.mismatch.relative_currents(drawn, nominal))
    header = yield_script.provenance("abc", "python3 scripts/yield.py")
    yield_script.mismatch.write_draws(tmp_path / "yield_draws.csv", header, [("tt", recorded_spread(), worst)])
    assert (tmp_path / "yield_draws.csv").read_text().splitlines()[:3] == header

    spread, read = yield_script.mismatch.read_draws(tmp_path / "yield_draws.csv")["tt"]
    assert spread == recorded_spread()
    assert read.index == 17 and read.dnl == 0.41
    again = yield_script.mismatch.apply_relative(nominal, read.relative)
    for name in ("coarse", "fine"):
        for cell in range(19):
            assert again[f"i_{name}_{cell}"] == pytest.approx(drawn[f"i_{name}_{cell}"], rel=1e-11)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("tt,unit_correlation,0.9\n", ""),
    lambda text: text.replace("current_fine_18,", "current_fine_19,"),
    lambda text: text.replace("tt,worst_draw,17", "tt,worst_draw,seventeen"),
    lambda text: text.replace("tt,common_correlation,-0.5", "tt,common_correlation,-1.5"),
    lambda text: text.replace("corner,quantity,value", "corner,value"),
    lambda text: text + "tt,samples,20\n",
    lambda text: "",
])
def test_draws_record_garbled(tmp_path, garble):
    worst = yield_script.Worst(index=17, dnl=0.41, dnl_coarse=0.41, dnl_fine=0.2,
                               relative={"coarse": [1.0] * 19, "fine": [1.0] * 19})
    path = tmp_path / "yield_draws.csv"
    yield_script.mismatch.write_draws(path, ["# x"], [("tt", recorded_spread(), worst)])
    path.write_text(garble(path.read_text()))
    with pytest.raises(yield_script.mismatch.MismatchError):
        yield_script.mismatch.read_draws(path)


def test_draws_record_missing_file(tmp_path):
    with pytest.raises(yield_script.mismatch.MismatchError):
        yield_script.mismatch.read_draws(tmp_path / "none.csv")


# signoff sim logs and the run compared with

def test_sim_failures():
    text = "\n".join([
        "model tt: unit_coarse_na=19.607, dnl_coarse_lsb=0.015",
        "model ss_cold: the command of bench model exited with 1: model: settling deck: "
        "no rise after the code step; see /tmp/x/command.log",
        "Not a sign-off.",
    ])
    assert yield_script.sim_failures(text, "model") == {
        "ss_cold": "the command of bench model exited with 1: model: settling deck: no rise after the code step"}


def test_describe_run_needs_the_report(tmp_path):
    (tmp_path / "spec").mkdir()
    values = write_values(tmp_path / "spec" / "values.csv")
    with pytest.raises(YieldError):
        yield_script.describe_run(values)
    (tmp_path / "report.json").write_text(json.dumps({"version": "x", "inputs": {"catchzero.spice": "0" * 64}}))
    run = yield_script.describe_run(values)
    assert run["version"] == "x"
    assert run["differing"] == ["catchzero.spice"]


@pytest.mark.parametrize("values", ["absent.csv", "garbled.csv"])
def test_main_fails_on_a_bad_values_file(tmp_path, values, capsys):
    (tmp_path / "garbled.csv").write_text("row,where,value\ndnl_coarse,tt sample 1,x\n")
    code = yield_script.main(["--values", str(tmp_path / values), "--folder", str(tmp_path / "work"),
                              "--doc", str(tmp_path / "doc")])
    assert code == 1
    assert str(tmp_path / values) in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
    assert not (tmp_path / "work").exists()
