import hashlib
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import route_caps  # noqa: E402
import plots  # noqa: E402
import results  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = ("tt_sample_1", "tt_sample_2")
STEP = {"coarse": 100e-6, "fine": 25e-6}
AREAS = {"cz_array": 37587.6, "cz_vi": 4120.5, "cz_steer": 910.25, "cz_ota": 27315.0, "cz_mirror": 12002.0,
         "catchzero": 267430.0}


# a made-up sign-off run

def corner_values(tt, ss_cold, ff_hot):
    return {"tt": tt, "ss_cold": ss_cold, "ff_hot": ff_hot}


FIGURES = {
    "correct": {"range_mv": corner_values(12.75, 15.0, 10.5)},
    "glitch": {"area_pvs": corner_values(20.0, 1.0, 48.0), "peak_uv": corner_values(1500, 180, 3400),
               "v_after": corner_values(50e-6, 50e-6, 50e-6), "v_back": corner_values(-50e-6, -50e-6, -50e-6)},
    "range_change": {"excursion_mv": corner_values(2.1, 1.5, 3.3), "settle_us": corner_values(10, 8, 18)},
    "startup": {"settle_us": corner_values(22, 25, 33)},
    "ramp": {"settle_fast_us": corner_values(26, 25, 37), "settle_slow_us": corner_values(3.2, 1.1, 5.7)},
    "supply": {"idd_ua": {"tt": 26.0}},
    "reference": {"vref_load_ua": corner_values(3.9, 4.7, 3.4), "tracking_ppm": corner_values(58, 16, 48)},
    "loop": {"pm_deg": corner_values(85, 90, 74), "mirror_pm_deg": corner_values(70, 65, 74)},
    "flow": {"die_area_um2": {"tt": 2500.0}, "cell_area_um2": {"tt": 612.5}},
    "model": {"superposition_error_lsb": corner_values(0.038, 0.020, 0.045),
              "dnl_coarse_lsb": corner_values(0.015, 0.021, 0.012),
              "dnl_fine_lsb": corner_values(0.007, 0.012, 0.009),
              "inl_coarse_lsb": corner_values(0.011, 0.016, 0.008),
              "inl_fine_lsb": corner_values(0.006, 0.008, 0.006),
              "range_ratio": corner_values(3.9994, 3.9993, 3.9992),
              "search_residual_lsb": corner_values(0.75, 0.86, 0.7),
              "search_outside_failures": corner_values(0, 0, 0)},
    "search_fine": {"residual_lsb": corner_values(0.38, 0.33, 0.24), "range": corner_values(1, 1, 1),
                    "cycles": corner_values(124, 124, 124), "done_us": corner_values(124, 124, 124)},
    "search_coarse": {"residual_lsb": corner_values(0.15, 0.03, 0.06), "range": corner_values(0, 0, 0),
                      "cycles": corner_values(54, 54, 54), "done_us": corner_values(54, 54, 54)},
    "supply_rejection": {"rejection_dc_db": corner_values(101.5, 95.6, 107.5),
                         "rejection_1khz_db": corner_values(78.6, 78.6, 78.4)},
    "power_down": {"idd_off_na": corner_values(60, 29, 371), "recovery_us": corner_values(14.4, 8.5, 21.3)},
    "search_logic": {"failures": {"tt": 0}, "unknowns": {"tt": 0}},
    "search_flow": {"violations": {"tt": 0}, "setup_slack_ns": {"tt": 787.9}, "hold_slack_ns": {"tt": 0.25},
                    "die_area_um2": {"tt": 9513.1}, "cell_area_um2": {"tt": 8763.4}},
}
# unit currents falling 500 ppm/K about 22.5 C, so code 255 falls 0.796875 mV from -40 C to 85 C
TEMPERATURE_UNIT_NA = {"coarse": 20.0, "fine": 5.0}
FIGURES["temperature"] = {}
for temperature in (-40, -15, 10, 35, 60, 85):
    name = f"m{-temperature}" if temperature < 0 else f"{temperature}"
    share = 1 - 500e-6 * (temperature - 22.5)
    for scale, unit in TEMPERATURE_UNIT_NA.items():
        FIGURES["temperature"][f"unit_{scale}_na_{name}"] = {"tt": unit * share}
    FIGURES["temperature"][f"correction_mv_{name}"] = {"tt": 255 * 2.5e3 * 20e-9 * share * 1e3}

for level in (1100, 1200, 1300):
    FIGURES["reference"][f"fs_{level}_mv"] = corner_values(12.75 * level / 1200, 15 * level / 1200, 10.5 * level / 1200)
    FIGURES["reference"][f"fs_per_vref_{level}"] = corner_values(10.625, 12.5, 8.75)
    FIGURES["reference"][f"vref_load_{level}_ua"] = corner_values(3.9, 4.7, 3.4)


def ideal_sweep(step, gain=1.0, bump=0.0):
    volts = [(code - 127.5) * step * gain for code in range(256)]
    # one wide step at the major carry, carried up to code 255
    return [value + (bump * step if code >= 128 else 0) for code, value in enumerate(volts)]


def write_pairs(path, pairs):
    path.write_text("".join(f" {first:.10e} {second:.10e} \n" for first, second in pairs))


def write_run(folder, figures, extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "cells.spice").write_text("* The cells\n* cz_array, extracted by Magic\n" if extracted else "* none\n")


def transfer_runs(build):
    spec = build / "signoff" / "catchzero" / "spec" / "transfer"
    gains = {"tt": 1.0, "ss_cold": 1.2, "ff_hot": 0.8, "tt_sample_1": 1.0, "tt_sample_2": 1.0}
    bumps = {"tt_sample_1": 0.2, "tt_sample_2": -0.3}
    for where, gain in gains.items():
        folder = spec / where
        sweeps = {scale: ideal_sweep(STEP[scale], gain, bumps.get(where, 0.0)) for scale in STEP}
        figures = {}
        for scale, volts in sweeps.items():
            lsb = (volts[-1] - volts[0]) / 255
            dnl = max(abs((volts[k] - volts[k - 1]) / lsb - 1) for k in range(1, 256))
            inl = max(abs((volts[k] - volts[0]) / lsb - k) for k in range(256))
            figures[f"dnl_{scale}_lsb"] = dnl
            figures[f"inl_{scale}_lsb"] = inl
        figures.update(fs_pos_mv=sweeps["coarse"][-1] * 1e3, fs_neg_mv=sweeps["coarse"][0] * 1e3,
                       fs_fine_pos_mv=sweeps["fine"][-1] * 1e3, fs_fine_neg_mv=sweeps["fine"][0] * 1e3,
                       range_ratio=(sweeps["coarse"][-1] - sweeps["coarse"][0]) / (sweeps["fine"][-1] - sweeps["fine"][0]),
                       missing_codes=0)
        if "sample" not in where:
            figures["superposition_check_lsb"] = 0.001
        write_run(folder, figures)
        for scale, volts in sweeps.items():
            (folder / f"{scale}.dat").write_text(
                " code vdiff\n" + "".join(f" {code:.10e} {value:.10e} \n" for code, value in enumerate(volts)))


def noise_runs(build, density=8e-9):
    frequencies = [10 * 10 ** (k / 20) for k in range(61)]
    total = density * math.sqrt(sum((frequencies[k + 1] - frequencies[k]) for k in range(60))) * 1e6
    for where in ("tt", "ss_cold", "ff_hot", "tt_temp_85"):
        folder = build / "signoff" / "catchzero" / "spec" / "noise" / where
        write_run(folder, {"vn_uv": total, "vn_coarse_255_uv": total, "vn_fine_255_uv": total / 2})
        write_pairs(folder / "noise_coarse_255.dat", [(f, density) for f in frequencies])
        write_pairs(folder / "noise_fine_255.dat", [(f, density / 2) for f in frequencies])


def waveform_runs(build):
    spec = build / "signoff" / "catchzero" / "spec"
    times = [k * 10e-9 for k in range(3001)]
    settled = {"v_full": 12.75e-3, "v_zero_end": -12.75e-3, "half_lsb_uv": 50.0}
    for where in CORNERS + SAMPLES:
        figures = dict(settled, settle_us=0.13, settle_up_us=0.06, settle_down_us=0.13, step_up_us=10, step_down_us=20)
        if "sample" not in where:
            figures.update(settle_fine_us=0.16)
        write_run(spec / "settling" / where, figures)
        write_pairs(spec / "settling" / where / "settling.dat",
                    [(t, -12.75e-3 if t < 10e-6 or t >= 20e-6 else 12.75e-3) for t in times])
    glitch_times = [k * 5e-9 for k in range(1801)]
    for where in CORNERS:
        write_pairs(spec / "glitch" / where / "glitch.dat",
                    [(t, 50e-6 if 3e-6 <= t < 6e-6 else -50e-6) for t in glitch_times])


SEARCH_WAVE_HEADER = " time vdiff code_wave range_wave done_wave\n"
RESIDUALS_HEADER = "draw,offset_mv,range,code,done,cycles,residual_lsb,inside,failed\n"


def search_wave(done_us):
    """A search that halves its step each 7 us from code 128 and ends at code 100."""
    lines = []
    for k in range(400):
        time = k * 0.5e-6
        code = 128 if time < 3.5e-6 else 100
        lines.append(f" {time:.10e} {(code - 127.5) * 100e-6 + 2.8e-3:.10e} {code:.10e} 0 "
                     f"{1 if time >= done_us * 1e-6 else 0}\n")
    return SEARCH_WAVE_HEADER + "".join(lines)


def search_runs(build):
    spec = build / "signoff" / "catchzero" / "spec"
    for bench in ("search_fine", "search_coarse"):
        (spec / bench / "tt" / "search_wave.dat").write_text(search_wave(124 if bench == "search_fine" else 54))
    for where in CORNERS:
        rows = [f"0,{offset / 10:.3f},coarse,{128 - offset},1,54,{0.1 * (offset % 8):.3f},1,0\n"
                for offset in range(-20, 20)]
        rows.append("0,-16.000,coarse,255,1,54,7.2,0,0\n")
        (spec / "model" / where / "search_residuals.csv").write_text(RESIDUALS_HEADER + "".join(rows))


def make_build(tmp_path, pending=("model_agreement",), inputs=None, drop=(), checkout=ROOT):
    build = tmp_path / "build"
    spec = build / "signoff" / "catchzero" / "spec"
    for bench, figures in FIGURES.items():
        places = sorted({where for values in figures.values() for where in values})
        for where in places:
            write_run(spec / bench / where, {name: values[where] for name, values in figures.items()
                                              if where in values and f"{bench}.{name}" not in drop})
    transfer_runs(build)
    noise_runs(build)
    waveform_runs(build)
    search_runs(build)
    for where in CORNERS + SAMPLES:
        run = spec.parent.parent / "cz_array" / "spec" / "array" / where
        write_run(run, {"dnl_lsb": 0.01 if "sample" not in where else 0.3})

    configs = {config: datasheet.load_config(f"signoff/{config}.toml", checkout)
               for config in results.configs_of(checkout)}
    drawn = datasheet.drawn_blocks(configs)
    for config, data in configs.items():
        rows = data["spec"]
        items = []
        for row in rows:
            if row.get("stretch"):
                continue
            if row["name"] in pending:
                items.append({"name": row["name"], "status": "fail", "text": "there is no bench yet",
                              "pending": "not built yet"})
            else:
                items.append({"name": row["name"], "status": "pass", "text": "met"})
        report = {"version": "test", "inputs": inputs or {},
                  "figures": {f"{drawn[config]}.area_um2": AREAS.get(drawn[config], 1000.0)} if config in drawn else {},
                  "checks": {"spec": {"status": "open", "items": items,
                                      "notes": ["stretch row dnl_coarse_stretch, missed on the schematic: 0.3 LSB"]}}}
        folder = build / "signoff" / config
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        (folder / "netlists").mkdir(exist_ok=True)
        for block in ("cz_ota", "cz_vi", "cz_mirror", "cz_steer"):
            (folder / "netlists" / f"{block}.schematic.spice").write_text(
                "XM1 a b a a sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1\n")
        (folder / "report.json").write_text(json.dumps(report))
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    route_netlists(build)
    return build


def route_netlists(build):
    """Extracted netlists with 10 fF on every route in each leaf and 30 fF more in the macro."""
    leaves = build / "signoff" / "catchzero" / "netlists"
    for leaf in ("cz_array", "cz_steer", "cz_mirror"):
        nets = [net for net, holders in route_caps.LEAVES.items() if leaf in holders]
        (leaves / f"{leaf}.spice").write_text(
            "".join(f"Cw{index} {net} vdd 10f\n" for index, net in enumerate(nets)))
    macro = build / "signoff" / "catchzero_macro" / "netlists"
    macro.mkdir(parents=True, exist_ok=True)
    (macro / "catchzero.spice").write_text(
        "".join(f"C{index} {net} vdd 50f\n" for index, net in enumerate(route_caps.NETS)))


DRAWN_CONFIG = """kind = "analog"
kit = "sky130"

[library]
cells = ["{block}"]
schematic = "build/spice/{{cell}}.spice"
layout = "build/layout/{{cell}}.mag"

[[spec]]
name = "{row}"
figure = "{figure}"
max = 4.02
cell = "{block}"
unit = "{unit}"
about = "{block} alone, extracted"
"""
DRAWN = {"cz_vi": DRAWN_CONFIG.format(block="cz_vi", row="vi_ratio", figure="vi.ratio", unit=""),
         "cz_steer": DRAWN_CONFIG.format(block="cz_steer", row="steer_charge_fc", figure="steer_charge.charge_fc",
                                         unit="fC")}


def make_checkout(tmp_path, configs=None):
    """A git checkout with the project's configurations, any given ones, and a picture of each drawn block."""
    checkout = tmp_path / "checkout"
    shutil.copytree(ROOT / "signoff", checkout / "signoff")
    shutil.copy(ROOT / "README.md", checkout / "README.md")
    shutil.copy(ROOT / "catchzero.spice", checkout / "catchzero.spice")
    for name, text in (configs or {}).items():
        (checkout / "signoff" / f"{name}.toml").write_text(text)
    (checkout / "doc").mkdir()
    names = results.configs_of(checkout)
    blocks = datasheet.drawn_blocks({name: datasheet.load_config(f"signoff/{name}.toml", checkout) for name in names})
    for cell in blocks.values():
        shutil.copy(ROOT / "doc" / "cz_array_layout.png", checkout / "doc" / f"{cell}_layout.png")
    identity = ["-c", "user.name=catchzero tests", "-c", "user.email=tests@localhost"]
    for command in (["init", "-q"], ["add", "-A"], [*identity, "commit", "-q", "-m", "made-up checkout"]):
        subprocess.run(["git", "-C", str(checkout), *command], check=True, capture_output=True)
    return checkout


def sheet_of(build, checkout=ROOT):
    return datasheet.Sheet(build, checkout, "a test command")


def yield_data():
    return datasheet.read_yield(CASES / "yield" / "yield.csv", CASES / "yield" / "yield_dnl.csv")


# known answers

def test_characteristics_give_least_typical_and_greatest(tmp_path):
    sheet = sheet_of(make_build(tmp_path))
    table = sheet.characteristics([datasheet.Entry("Glitch", "coarse", "glitch.area_pvs")])
    row = table.splitlines()[-1].split(" | ")
    assert row[2:8] == ["1", "20", "48", "pV s", "≤ 60", "3 corners"]
    assert row[8].startswith("extracted")


def test_steps_and_unit_currents_from_the_sweep_ends(tmp_path):
    sheet = sheet_of(make_build(tmp_path))
    assert sheet.typical("transfer.lsb_coarse_uv") == pytest.approx(100.0)
    assert sheet.typical("transfer.lsb_fine_uv") == pytest.approx(25.0)
    assert sheet.typical("transfer.unit_coarse_na") == pytest.approx(20.0)
    assert sheet.values("transfer.lsb_coarse_uv")["ss_cold"] == pytest.approx(120.0)


def test_temperature_drift_from_the_six_points(tmp_path):
    sheet = sheet_of(make_build(tmp_path))
    text = sheet.temperature_text()
    assert "| -40 C | 20.62 nA | 5.156 nA | 13.15 mV |" in text
    assert "is -500 ppm/K in the coarse range and -500 ppm/K in the fine range" in text
    assert "changes by -0.7969 mV, which is -7.969 coarse LSB of 100 uV" in text
    assert "centre (22.5 C)" in text


def test_temperature_drift_without_its_figures_fails(tmp_path):
    sheet = sheet_of(make_build(tmp_path, drop=("temperature.unit_fine_na_60",)))
    with pytest.raises(datasheet.DatasheetError, match="no figure temperature.unit_fine_na_60"):
        sheet.temperature_text()
    with pytest.raises(datasheet.DatasheetError, match="datasheet_temperature.png: no figure"):
        datasheet.write_plots(sheet, yield_data(), tmp_path)


def test_vref_window_names_the_outer_levels_outside_the_full_scale_rows(tmp_path):
    sheet = sheet_of(make_build(tmp_path))
    assert sheet.vref_window() == (
        "The transfer rows hold with vref at 1.2 V. At 1.1 V the correctable offset falls to 9.625 mV at "
        "ff_hot, and at 1.3 V full scale reaches 16.25 mV at ss_cold, outside the 10 mV to 16 mV window.")


def test_vref_window_names_only_the_level_outside(tmp_path):
    sheet = sheet_of(make_build(tmp_path))
    sheet.run.figures[("reference", "fs_1100_mv")] = corner_values(11.7, 13.8, 10.1)
    assert sheet.vref_window() == ("The transfer rows hold with vref at 1.2 V. At 1.3 V full scale reaches "
                                   "16.25 mV at ss_cold, outside the 10 mV to 16 mV window.")
    sheet.run.figures[("reference", "fs_1300_mv")] = corner_values(13.0, 15.9, 11.0)
    assert sheet.vref_window().endswith("At 1.1 V and 1.3 V full scale stays within the 10 mV to 16 mV "
                                        "window on the vref bench.")


def test_limits_join_rows_and_mark_pending(tmp_path):
    sheet = sheet_of(make_build(tmp_path))
    assert sheet.limit_text("correct.range_mv") == "12.2 to 13.3 at tt; ≥ 10"
    assert sheet.limit_text("model.error_lsb") == "≤ 0.25 (pending)"
    model = sheet.characteristics(sheet.model_entries())
    assert "not measured: not built yet" in model


def test_runs_text_counts_corners_samples_and_temperatures(tmp_path):
    sheet = sheet_of(make_build(tmp_path))
    assert sheet.runs_text(sheet.values("transfer.dnl_coarse_lsb")) == "3 corners, 2 samples at tt"
    assert sheet.runs_text(sheet.values("noise.vn_uv")) == "3 corners, each also at temp 85"
    assert sheet.runs_text(sheet.values("supply.idd_ua")) == "tt only"


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert datasheet.worst({"a": 1.0, "b": -3.0, "c": 2.0}) == "b"
    assert datasheet.worst({"c": 2.0, "b": -3.0, "a": 1.0}) == "b"
    assert datasheet.worst({"tt": 5.0, "tt sample 2": 0.4, "tt sample 1": 0.3}, samples_only=True) == "tt sample 2"
    assert datasheet.worst({"tt sample 1": 0.3, "tt sample 2": 0.4, "tt": 5.0}, samples_only=True) == "tt sample 2"


def test_yield_case_reads():
    comments, table, histogram = yield_data()
    assert comments[0].startswith("made-up case")
    assert table["ff_hot"]["yield_pct"] == pytest.approx(99.4)
    assert table["ff_hot"]["dnl_fail_draws"] == 6
    assert sum(count for _, _, count in histogram["tt"]) == 1000


def test_whole_datasheet_from_a_made_up_run(tmp_path):
    checkout = make_checkout(tmp_path)
    build = make_build(tmp_path, checkout=checkout)
    output = tmp_path / "doc" / "datasheet.md"
    output.parent.mkdir()
    sheet = sheet_of(build, checkout)
    data = yield_data()
    names = datasheet.write_plots(sheet, data, output.parent)
    datasheet.write(sheet, ROOT / "scripts" / "datasheet_template.md", data, names, output)
    text = output.read_text()
    assert f"at commit {sheet.commit}" in text
    assert "`a test command`" in text
    assert "The coarse range reaches\n12.75 mV at tt in steps of 100 uV" in text
    assert "means the whole DAC on transistors in ngspice,\nwith the current-cell field" in text
    assert "(capacitance only) and the other blocks from their schematics,\nand" in text
    assert "| cz_array | 37588 um² | layout, Magic |" in text
    assert "| cz_array | `array_dnl_corners` |" in text
    assert "![cz_array layout](cz_array_layout.png)" in text
    assert "made by `make doc/cz_array_layout.png`" in text
    assert "| cz_ota | 27315 um² | layout, Magic |" in text
    assert "| catchzero | 267430 um² | the whole macro, layout, Magic |" in text
    assert "![catchzero layout](catchzero_layout.png)" in text
    assert "| pbias | 500 fF | 30.0 fF | 50.0 fF | yes |" in text
    assert "| c7 | 50 fF | 30.0 fF | 50.0 fF | yes |" in text
    assert "| cz_decoder | 2500 um² die, 612.5 um² of cells |" in text
    assert "| ff_hot | 1000 | 99.4 % | 0 | 6 | 0 | 0 | 0.26 LSB | 0.6 LSB |" in text
    assert "The stretch row `dnl_coarse_stretch` (catchzero) is missed: 0.3 LSB." in text
    assert "![Unit current against temperature](datasheet_temperature.png)" in text
    assert "| 85 C | 19.38 nA | 4.844 nA | 12.35 mV |" in text
    assert "![Offset search on transistors](datasheet_search.png)" in text
    assert "| Clock cycles to done | +2.2 mV, coarse then fine |" in text
    assert "| Supply current, vref at 0 V | code 255, coarse, mean from 30 us to 50 us after the pull |" in text
    assert "| Code and range levels | vss | | vdd | |\n\nThe transfer rows hold with vref at 1.2 V. At 1.1 V" in text
    assert "%%" not in text
    for name in names:
        assert (output.parent / name).stat().st_size > 1000


def test_every_drawn_block_gives_its_area_rows_and_picture(tmp_path):
    checkout = make_checkout(tmp_path, DRAWN)
    sheet = sheet_of(make_build(tmp_path, checkout=checkout), checkout)
    assert sheet.drawn == {"catchzero_macro": "catchzero", "cz_array": "cz_array", "cz_mirror": "cz_mirror",
                           "cz_ota": "cz_ota", "cz_steer": "cz_steer", "cz_vi": "cz_vi"}
    area = sheet.area_table()
    assert "| cz_vi | 4120 um² | layout, Magic |" in area
    assert "| cz_steer | 910.2 um² | layout, Magic |" in area
    assert "| cz_decoder | 2500 um² die" in area
    rows = sheet.drawn_rows()
    assert "| cz_vi | `vi_ratio` | cz_vi alone, extracted | pass | met |" in rows
    assert "| cz_steer | `steer_charge_fc` |" in rows
    commit = sheet.commit[:7]
    layouts = sheet.layouts()
    for block in ("cz_array", "cz_steer", "cz_vi"):
        assert f"![{block} layout]({block}_layout.png)" in layouts
        assert f"made by `make doc/{block}_layout.png` (scripts/layout_png.py) at commit {commit}" in layouts


def test_analog_configuration_without_a_layout_is_not_drawn(tmp_path):
    checkout = make_checkout(tmp_path, {"cz_vi": DRAWN["cz_vi"].replace('layout = "build/layout/{cell}.mag"',
                                                                         'layout = ""')})
    sheet = sheet_of(make_build(tmp_path, checkout=checkout), checkout)
    assert "cz_vi" not in sheet.drawn
    assert "| cz_vi | not drawn, 8 um² of devices |" in sheet.area_table()


def test_drawn_block_without_its_report_fails(tmp_path):
    checkout = make_checkout(tmp_path, DRAWN)
    build = make_build(tmp_path, checkout=checkout)
    (build / "signoff" / "cz_vi" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cz_vi/report.json is missing"):
        sheet_of(build, checkout)


def test_drawn_block_without_its_area_fails(tmp_path):
    checkout = make_checkout(tmp_path, DRAWN)
    build = make_build(tmp_path, checkout=checkout)
    report_path = build / "signoff" / "cz_steer" / "report.json"
    report = json.loads(report_path.read_text())
    report["figures"] = {}
    report_path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no figure cz_steer.area_um2"):
        sheet_of(build, checkout).area_table()


def test_drawn_block_without_its_picture_fails(tmp_path):
    checkout = make_checkout(tmp_path, DRAWN)
    (checkout / "doc" / "cz_vi_layout.png").unlink()
    with pytest.raises(datasheet.DatasheetError, match="doc/cz_vi_layout.png is missing"):
        sheet_of(make_build(tmp_path, checkout=checkout), checkout).layouts()


# missing or garbled inputs

def test_missing_report_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "signoff" / "cz_array" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        sheet_of(build)


def test_missing_figure_fails(tmp_path):
    sheet = sheet_of(make_build(tmp_path, drop=("glitch.area_pvs",)))
    with pytest.raises(datasheet.DatasheetError, match="no figure glitch.area_pvs"):
        sheet.characteristics(datasheet.SECTIONS["dynamic"])


def test_row_missing_from_the_report_fails(tmp_path):
    build = make_build(tmp_path)
    report_path = build / "signoff" / "catchzero" / "report.json"
    report = json.loads(report_path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "major_carry_glitch"]
    report_path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="older than the configuration"):
        sheet_of(build).limit_text("glitch.area_pvs")


def test_inputs_of_another_commit_fail(tmp_path):
    blob = subprocess.run(["git", "-C", str(ROOT), "show", "HEAD:benches/glitch.sp"], capture_output=True).stdout
    right = {"benches/glitch.sp": hashlib.sha256(blob).hexdigest()}
    sheet_of(make_build(tmp_path / "right", inputs=right))
    wrong = {"benches/glitch.sp": hashlib.sha256(blob + b"*\n").hexdigest()}
    with pytest.raises(datasheet.DatasheetError, match="not the file that the catchzero run used"):
        sheet_of(make_build(tmp_path / "wrong", inputs=wrong))


def test_missing_sweep_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "signoff" / "catchzero" / "spec" / "transfer" / "ss_cold" / "fine.dat").unlink()
    with pytest.raises(datasheet.DatasheetError, match="datasheet_transfer.png: .*fine.dat"):
        datasheet.write_plots(sheet_of(build), yield_data(), tmp_path)


def test_noise_spectrum_of_another_run_fails(tmp_path):
    build = make_build(tmp_path)
    folder = build / "signoff" / "catchzero" / "spec" / "noise" / "tt"
    frequencies = [10 * 10 ** (k / 20) for k in range(61)]
    write_pairs(folder / "noise_coarse_255.dat", [(f, 16e-9) for f in frequencies])
    with pytest.raises(datasheet.DatasheetError, match="integrates to"):
        datasheet.write_plots(sheet_of(build), yield_data(), tmp_path)


def test_noise_plot_takes_its_files_and_figures(tmp_path):
    frequencies = [10 * 10 ** (k / 20) for k in range(61)]
    write_pairs(tmp_path / "coarse.dat", [(f, 8e-9) for f in frequencies])
    write_pairs(tmp_path / "fine.dat", [(f, 4e-9) for f in frequencies])
    total = 8e-9 * math.sqrt(frequencies[-1] - frequencies[0]) * 1e6
    spectra = {"tt": {"coarse": tmp_path / "coarse.dat", "fine": tmp_path / "fine.dat"}}
    plots.noise_plot(spectra, {"tt": {"coarse": total, "fine": total / 2}}, "stamp", tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000
    with pytest.raises(plots.PlotError, match="integrates to"):
        plots.noise_plot(spectra, {"tt": {"coarse": total * 2, "fine": total / 2}}, "stamp", tmp_path / "bad.png")


def test_plots_import_without_the_datasheet():
    probe = "import sys, plots; print('datasheet' in sys.modules, 'results' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT / "scripts", capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["False", "False"]


def garbled(tmp_path, name, old, new):
    for file in ("yield.csv", "yield_dnl.csv"):
        shutil.copy(CASES / "yield" / file, tmp_path / file)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return tmp_path / "yield.csv", tmp_path / "yield_dnl.csv"


@pytest.mark.parametrize("name, old, new, message", [
    ("yield.csv", "dnl_max_lsb", "dnl_worst_lsb", "header"),
    ("yield.csv", "ff_hot,1000,99.4", "ff_hot,1000,nine", "not a float"),
    ("yield.csv", "ff_hot,1000,99.4", "ff_hot,1000,199.4", "outside 0 to 100"),
    ("yield.csv", "tt,1000,100.0,0,0", "tt,1000,100.0,0,2000", "of 1000 draws"),
    ("yield.csv", "ss_hot,", "tt,", "comes twice"),
    ("yield_dnl.csv", "tt,0.00,0.05,4", "tt,0.00,0.05,5", "counts 1001 draws"),
    ("yield_dnl.csv", "# commit 000000000000", "# commit 111111111111", "different runs"),
    ("yield_dnl.csv", "tt,0.05,0.10,", "tt,0.05,0.05,", "empty or negative"),
    ("yield.csv", "tt,1000,100.0,0,0,0,0,0.200,0.40", "tt,1000,100.0,0,0,0,0,0.200", "fields where"),
    ("yield.csv", "# made-up", "made-up", "header"),
])
def test_garbled_yield_fails(tmp_path, name, old, new, message):
    yield_path, histogram_path = garbled(tmp_path, name, old, new)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_yield(yield_path, histogram_path)


def test_missing_yield_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_yield(tmp_path / "yield.csv", CASES / "yield" / "yield_dnl.csv")


def test_command_fails_with_a_message(tmp_path, capsys):
    assert datasheet.main(["--build", str(tmp_path / "build"), "--checkout", str(ROOT),
                           "--output", str(tmp_path / "datasheet.md")]) == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_device_area_sums_gates_resistors_and_plates(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(
        ".subckt block a b\n"
        "XM1 a b a a sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1 ad='W/nf'\n"
        "XR1 a b b sky130_fd_pr__res_high_po_1p41 L=100 mult=1 m=1\n"
        "XR2 a b b sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1\n"
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=20 MF=1 m=1\n"
        ".ends\n")
    assert datasheet.device_area(netlist) == pytest.approx(8 + 141 + 3.5 + 600)


def test_device_area_fails_on_a_device_without_sizes(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("XM1 a b a a sky130_fd_pr__pfet_01v8 nf=1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_area(netlist)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_area(tmp_path / "missing.spice")


def test_search_wave_reads_its_columns(tmp_path):
    path = tmp_path / "search_wave.dat"
    path.write_text(search_wave(54))
    wave = plots.read_search_wave(path)
    assert wave["code_wave"][0] == 128 and wave["code_wave"][-1] == 100
    assert wave["done_wave"].index(1) == 108


@pytest.mark.parametrize("text, message", [
    (" time vdiff code_wave range_wave\n 0 0 0 0\n 1 0 0 0\n", "does not name"),
    (SEARCH_WAVE_HEADER + " 0 0 0 0 0\n 1 0 x 0 0\n", "not a number"),
    (SEARCH_WAVE_HEADER + " 1 0 0 0 0\n 0 0 0 0 0\n", "backwards"),
    (SEARCH_WAVE_HEADER + " 0 0 0 0 0\n", "fewer than two"),
])
def test_garbled_search_wave_fails(tmp_path, text, message):
    path = tmp_path / "search_wave.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_search_wave(path)


def test_missing_search_wave_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_search_wave(tmp_path / "search_wave.dat")


def test_search_residuals_keep_inside_cases_by_range(tmp_path):
    path = tmp_path / "search_residuals.csv"
    path.write_text(RESIDUALS_HEADER + "0,1.0,coarse,100,1,54,-0.40,1,0\n0,0.5,fine,20,1,124,0.75,1,0\n"
                    "0,-16.0,coarse,255,1,54,7.2,0,0\n")
    assert plots.read_search_residuals(path) == {"coarse": [0.40], "fine": [0.75]}


@pytest.mark.parametrize("text, message", [
    ("draw,offset_mv\n0,1\n", "first line"),
    (RESIDUALS_HEADER + "0,1.0,medium,100,1,54,0.4,1,0\n", "not a case line"),
    (RESIDUALS_HEADER + "0,1.0,coarse,100,1,54,nan,1,0\n", "non-finite"),
    (RESIDUALS_HEADER + "0,1.0,coarse,100,1,54,x,1,0\n", "not a number"),
    (RESIDUALS_HEADER + "0,-16.0,coarse,255,1,54,7.2,0,0\n", "no case inside"),
])
def test_garbled_search_residuals_fail(tmp_path, text, message):
    path = tmp_path / "search_residuals.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_search_residuals(path)
