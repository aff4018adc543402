"""Plots of the datasheet, drawn from the data that scripts/datasheet.py gathers from a sign-off run."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from wrdata import endpoint_linearity, read_indexed, read_pairs  # noqa: E402

CODES = 256
SIZE = (6.4, 3.6)
DPI = 100
NOISE_MATCH = 0.02


class PlotError(Exception):
    pass


def read_columns(path):
    """Time or frequency and one value from a wrdata file of two columns."""
    return read_pairs(path, PlotError)


def read_sweep(path):
    return read_indexed(path, CODES, "codes", PlotError)


def label(where):
    """A run folder's name as a legend reads it (ss_cold_temp_85 is ss_cold at 85 C)."""
    corner, _, temperature = where.partition("_temp_")
    return f"{corner} at {temperature} C" if temperature else where


def finish(figure, stamp, path):
    figure.text(0.005, 0.005, stamp, fontsize=6, color="0.4", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    try:
        figure.savefig(path, dpi=DPI)
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error.strerror}")
    finally:
        plt.close(figure)


def transfer_plot(sweeps, stamp, path):
    """sweeps maps each range to the sweep file of each corner run, tt drawn heavy."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    codes = range(CODES)
    for axis, scale in zip(axes, ("coarse", "fine")):
        for where, sweep in sweeps[scale].items():
            volts = read_sweep(sweep)
            typical = where == "tt"
            axis.plot(codes, [value * 1e3 for value in volts], label=where,
                      linewidth=1.6 if typical else 0.8, color="black" if typical else None, zorder=3 if typical else 2)
        axis.set_title(f"{scale} range")
        axis.set_xlabel("code")
        axis.set_ylabel("bridge voltage (mV)")
        axis.set_xlim(0, CODES - 1)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    finish(figure, stamp, path)


def linearity_plot(panels, stamp, path):
    """panels maps (range, "dnl" or "inl") to the sweep files of tt and of one sample."""
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), sharex=True)
    for column, scale in enumerate(("coarse", "fine")):
        for row, kind in enumerate(("dnl", "inl")):
            axis = axes[row][column]
            for where, sweep in panels[(scale, kind)].items():
                style = {"color": "black", "linewidth": 1.2} if where == "tt" else \
                    {"color": "tab:red", "linewidth": 0.8}
                _, dnl, inl = endpoint_linearity(read_sweep(sweep))
                if kind == "dnl":
                    axis.plot(range(1, CODES), dnl, label=where, **style)
                else:
                    axis.plot(range(CODES), inl, label=where, **style)
            axis.set_title(f"{kind.upper()}, {scale}", fontsize=9)
            axis.set_ylabel("LSB")
            axis.grid(alpha=0.3)
            axis.legend(fontsize=6)
    for axis in axes[1]:
        axis.set_xlabel("code")
        axis.set_xlim(0, CODES - 1)
    finish(figure, stamp, path)


def noise_plot(spectra, printed, stamp, path):
    """spectra and printed map each run, then each range, to its density file and its printed total."""
    figure, axis = plt.subplots(figsize=SIZE)
    for where, files in spectra.items():
        for scale, color in (("coarse", "black"), ("fine", "tab:blue")):
            frequency, density = read_columns(files[scale])
            # the spectrum must be that of the printed total, since its noise run is picked by number
            total = math.sqrt(sum((frequency[k + 1] - frequency[k]) * (density[k] ** 2 + density[k + 1] ** 2) / 2
                                  for k in range(len(frequency) - 1))) * 1e6
            expected = printed[where][scale]
            if abs(total / expected - 1) > NOISE_MATCH:
                raise PlotError(f"{files[scale]} at {where} integrates to {total:.4g} uV rms, "
                                f"but the run printed {expected:.4g} uV rms")
            axis.loglog(frequency, [value * 1e9 for value in density], color=color,
                        linestyle="-" if where == "tt" else "--",
                        label=f"{scale}, {label(where)}: {expected:.3g} uV rms")
    axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/√Hz)")
    axis.set_title("DAC noise at the bridge, code 255", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    finish(figure, stamp, path)


def settling_plot(waveform, figures, stamp, path):
    """waveform is the settling file at tt, figures that run's printed figures."""
    time, volts = read_columns(waveform)
    half_lsb = figures["half_lsb_uv"] * 1e-6
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (edge, final, settle, title) in zip(axes, (
            (figures["step_up_us"] * 1e-6, "v_full", "settle_up_us", "code 0 to 255"),
            (figures["step_down_us"] * 1e-6, "v_zero_end", "settle_down_us", "code 255 to 0"))):
        settled = figures[final]
        points = [(t, v) for t, v in zip(time, volts) if edge - 0.05e-6 <= t <= edge + 0.5e-6]
        axis.plot([(t - edge) * 1e9 for t, _ in points], [(v - settled) / (2 * half_lsb) for _, v in points],
                  color="black", linewidth=1, marker=".", markersize=3)
        for level in (-0.5, 0.5):
            axis.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_ylim(-3, 3)
        axis.set_title(f"{title}, tt: {figures[settle] * 1e3:.0f} ns to 0.5 LSB", fontsize=9)
        axis.set_xlabel("time from the code edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error (coarse LSB)")
    finish(figure, stamp, path)


def glitch_plot(waveforms, figures, stamp, path):
    """waveforms and figures map each run to its glitch file and its printed figures."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (edge, final, title) in zip(axes, ((3e-6, "v_after", "code 127 to 128"),
                                                 (6e-6, "v_back", "code 128 to 127"))):
        for where, waveform in waveforms.items():
            time, volts = read_columns(waveform)
            settled = figures[where][final]
            points = [(t, v) for t, v in zip(time, volts) if edge - 0.02e-6 <= t <= edge + 0.2e-6]
            axis.plot([(t - edge) * 1e9 for t, _ in points], [(v - settled) * 1e3 for _, v in points],
                      label=f"{where}: {figures[where]['area_pvs']:.3g} pV s", linewidth=1,
                      color="black" if where == "tt" else "tab:red")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from the code edge (ns)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("V - V(new code) (mV)")
    finish(figure, stamp, path)


def temperature_plot(units, coefficients, stamp, path):
    """units maps each range to {temperature: unit current in nA}, coefficients each range to its ppm/K."""
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for axis, scale in zip(axes, ("coarse", "fine")):
        points = sorted(units[scale].items())
        if len(points) < 2:
            raise PlotError(f"{scale} range: fewer than two temperatures")
        temperatures = [temperature for temperature, _ in points]
        values = [value for _, value in points]

        # the least-squares line through the mean at the mean temperature
        centre = sum(temperatures) / len(temperatures)
        mean = sum(values) / len(values)
        slope = coefficients[scale] * 1e-6 * mean
        axis.plot(temperatures, values, color="black", marker="o", markersize=4, linestyle="none", label="bench")
        axis.plot(temperatures, [mean + slope * (temperature - centre) for temperature in temperatures],
                  color="tab:red", linewidth=0.8, linestyle="--", label=f"fit, {coefficients[scale]:.0f} ppm/K")
        axis.set_title(f"{scale} range", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("unit current (nA)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    finish(figure, stamp, path)


def yield_plot(comments, histogram, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, bins in histogram.items():
        edges = [low for low, _, _ in bins] + [bins[-1][1]]
        counts = [count for _, _, count in bins]
        axis.stairs(counts, edges, label=corner, linewidth=1.2)
    axis.axvline(0.5, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("largest |DNL| of the worse range (LSB)")
    axis.set_ylabel("draws")
    axis.set_title("Verilog-A model over mismatch draws", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, " ".join(comments), path)


def read_search_wave(path):
    """Time, bridge voltage, code, range and done from the search bench's wrdata file."""
    names = ("time", "vdiff", "code_wave", "range_wave", "done_wave")
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as failure:
        raise PlotError(f"cannot read {path}: {failure.strerror}")
    if not lines or tuple(lines[0]) != names:
        raise PlotError(f"{path}: the first line does not name {' '.join(names)}")
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: non-finite value")
        if columns[0] and values[0] < columns[0][-1]:
            raise PlotError(f"{path}:{number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise PlotError(f"{path}: fewer than two time points")
    return dict(zip(names, columns))


def search_plot(waves, stamp, path):
    """Bridge voltage and code over a search, one column for each of the bench's runs (name: wrdata file)."""
    figure, axes = plt.subplots(2, len(waves), figsize=(SIZE[0], SIZE[1] * 1.3), sharex="col", squeeze=False)
    for column, (name, wave_path) in enumerate(waves.items()):
        wave = read_search_wave(wave_path)
        time_us = [value * 1e6 for value in wave["time"]]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time_us, [value * 1e3 for value in wave["vdiff"]], lw=0.8)
        top.axhline(0, color="0.6", lw=0.5)
        top.set_title(name, fontsize=9)
        top.set_ylabel("bridge voltage (mV)")
        bottom.step(time_us, wave["code_wave"], where="post", lw=0.8, label="code")
        fine = [index for index, value in enumerate(wave["range_wave"]) if value > 0.5]
        if fine:
            bottom.axvspan(time_us[fine[0]], time_us[fine[-1]], color="0.9", label="fine range")
        done = [index for index, value in enumerate(wave["done_wave"]) if value > 0.5]
        if done:
            bottom.axvline(time_us[done[0]], color="C3", lw=0.8, ls="--", label="done")
        bottom.set_ylim(0, 256)
        bottom.set_ylabel("code")
        bottom.set_xlabel("time (us)")
        bottom.legend(fontsize=7, loc="upper right")
    finish(figure, stamp, path)


def read_search_residuals(path):
    """Residuals in LSB of the cases inside the correctable range, by range, from a search_residuals.csv."""
    header = "draw,offset_mv,range,code,done,cycles,residual_lsb,inside,failed"
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as failure:
        raise PlotError(f"cannot read {path}: {failure.strerror}")
    if not lines or lines[0] != header:
        raise PlotError(f"{path}: the first line is not {header}")
    residuals = {"coarse": [], "fine": []}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 9 or fields[2] not in residuals or fields[7] not in ("0", "1"):
            raise PlotError(f"{path}:{number}: not a case line")
        try:
            value = abs(float(fields[6]))
        except ValueError:
            raise PlotError(f"{path}:{number}: residual {fields[6]!r} is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: non-finite residual")
        if fields[7] == "1":
            residuals[fields[2]].append(value)
    if not residuals["coarse"] and not residuals["fine"]:
        raise PlotError(f"{path}: no case inside the correctable range")
    return residuals


def search_residual_plot(files, limit, stamp, path):
    """Histogram of the search's residuals on the model over every corner's file, by range."""
    pooled = {"coarse": [], "fine": []}
    for file in files.values():
        for scale, values in read_search_residuals(file).items():
            pooled[scale] += values
    edges = [index * 0.02 for index in range(int(round(limit / 0.02)) + 11)]
    figure, axis = plt.subplots(figsize=SIZE)
    for scale, values in pooled.items():
        if values:
            axis.hist(values, bins=edges, histtype="step", lw=1.0,
                      label=f"{scale}, {len(values)} cases, largest {max(values):.3f} LSB")
    axis.axvline(limit, color="C3", lw=0.8, ls="--", label=f"limit {limit:g} LSB")
    axis.set_yscale("log")
    axis.set_xlabel("|residual| (LSB of the range chosen)")
    axis.set_ylabel("cases")
    axis.legend(fontsize=7)
    finish(figure, stamp, path)
