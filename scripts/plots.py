#!/usr/bin/env python3
"""Plots of the datasheet from the last sign-off run, as small PNGs in doc/."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "measure"))

import datasheet  # noqa: E402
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


def sweep(sheet, where, scale):
    path = sheet.folder("transfer", where) / f"{scale}.dat"
    return read_indexed(path, CODES, "codes", PlotError)


def label(where):
    """A run folder's name as a legend reads it (ss_cold_temp_85 is ss_cold at 85 C)."""
    corner, _, temperature = where.partition("_temp_")
    return f"{corner} at {temperature} C" if temperature else where


def worst(runs, samples_only=False):
    places = [where for where in runs if "sample" in where or not samples_only]
    if not places:
        raise PlotError("no run to pick the worst from")
    return max(places, key=lambda where: abs(runs[where]))


def finish(figure, stamp, path):
    figure.text(0.005, 0.005, stamp, fontsize=6, color="0.4", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    try:
        figure.savefig(path, dpi=DPI)
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error.strerror}")
    finally:
        plt.close(figure)


def transfer_plot(sheet, stamp, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    codes = range(CODES)
    corners = [where for where in sheet.values("transfer.fs_pos_mv") if "sample" not in where]
    for axis, scale in zip(axes, ("coarse", "fine")):
        for where in corners:
            volts = sweep(sheet, where, scale)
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


def linearity_plot(sheet, stamp, path):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), sharex=True)
    for column, scale in enumerate(("coarse", "fine")):
        for row, kind in enumerate(("dnl", "inl")):
            axis = axes[row][column]
            sample = worst(sheet.values(f"transfer.{kind}_{scale}_lsb"), samples_only=True)
            for where, style in (("tt", {"color": "black", "linewidth": 1.2}),
                                 (sample, {"color": "tab:red", "linewidth": 0.8})):
                _, dnl, inl = endpoint_linearity(sweep(sheet, where, scale))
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


def noise_plot(sheet, stamp, path):
    figure, axis = plt.subplots(figsize=SIZE)
    runs = sheet.values("noise.vn_uv")
    for where in dict.fromkeys(["tt", worst(runs)]):
        for scale, color in (("coarse", "black"), ("fine", "tab:blue")):
            frequency, density = read_columns(sheet.folder("noise", where) / f"noise_{scale}_255.dat")
            # the spectrum must be that of the printed total, since its noise run is picked by number
            total = math.sqrt(sum((frequency[k + 1] - frequency[k]) * (density[k] ** 2 + density[k + 1] ** 2) / 2
                                  for k in range(len(frequency) - 1))) * 1e6
            printed = sheet.values(f"noise.vn_{scale}_255_uv")[where]
            if abs(total / printed - 1) > NOISE_MATCH:
                raise PlotError(f"noise_{scale}_255.dat at {where} integrates to {total:.4g} uV rms, "
                                f"but the run printed {printed:.4g} uV rms")
            axis.loglog(frequency, [value * 1e9 for value in density], color=color,
                        linestyle="-" if where == "tt" else "--",
                        label=f"{scale}, {label(where)}: {printed:.3g} uV rms")
    axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/√Hz)")
    axis.set_title("DAC noise at the bridge, code 255", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    finish(figure, stamp, path)


def settling_plot(sheet, stamp, path):
    folder = sheet.folder("settling", "tt")
    time, volts = read_columns(folder / "settling.dat")
    half_lsb = sheet.values("settling.half_lsb_uv")["tt"] * 1e-6
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (edge, final, settle, title) in zip(axes, (
            (10e-6, "v_full", "settle_up_us", "code 0 to 255"),
            (20e-6, "v_zero_end", "settle_down_us", "code 255 to 0"))):
        settled = sheet.values(f"settling.{final}")["tt"]
        points = [(t, v) for t, v in zip(time, volts) if edge - 0.05e-6 <= t <= edge + 0.5e-6]
        axis.plot([(t - edge) * 1e9 for t, _ in points], [(v - settled) / (2 * half_lsb) for _, v in points],
                  color="black", linewidth=1, marker=".", markersize=3)
        for level in (-0.5, 0.5):
            axis.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_ylim(-3, 3)
        axis.set_title(f"{title}, tt: {sheet.values(f'settling.{settle}')['tt'] * 1e3:.0f} ns to 0.5 LSB",
                       fontsize=9)
        axis.set_xlabel("time from the code edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error (coarse LSB)")
    finish(figure, stamp, path)


def glitch_plot(sheet, stamp, path):
    runs = sheet.values("glitch.area_pvs")
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (edge, final, title) in zip(axes, ((3e-6, "v_after", "code 127 to 128"),
                                                 (6e-6, "v_back", "code 128 to 127"))):
        for where in dict.fromkeys(["tt", worst(runs)]):
            time, volts = read_columns(sheet.folder("glitch", where) / "glitch.dat")
            settled = sheet.values(f"glitch.{final}")[where]
            points = [(t, v) for t, v in zip(time, volts) if edge - 0.02e-6 <= t <= edge + 0.2e-6]
            axis.plot([(t - edge) * 1e9 for t, _ in points], [(v - settled) * 1e3 for _, v in points],
                      label=f"{where}: {runs[where]:.3g} pV s", linewidth=1,
                      color="black" if where == "tt" else "tab:red")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from the code edge (ns)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("V - V(new code) (mV)")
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


def write_all(sheet, yield_data, folder):
    """Write every plot into folder and return their file names."""
    comments, _, histogram = yield_data
    stamp = f"sign-off run of {sheet.command} at commit {sheet.commit}"
    plots = {
        "datasheet_transfer.png": lambda path: transfer_plot(sheet, stamp, path),
        "datasheet_linearity.png": lambda path: linearity_plot(sheet, stamp, path),
        "datasheet_noise.png": lambda path: noise_plot(sheet, stamp, path),
        "datasheet_settling.png": lambda path: settling_plot(sheet, stamp, path),
        "datasheet_glitch.png": lambda path: glitch_plot(sheet, stamp, path),
        "datasheet_yield_dnl.png": lambda path: yield_plot(comments, histogram, path),
    }
    folder = Path(folder)
    for name, draw in plots.items():
        try:
            draw(folder / name)
        except datasheet.DatasheetError as error:
            raise PlotError(f"{name}: {error}")
        except PlotError as error:
            raise PlotError(f"{name}: {error}")
    return list(plots)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder of the run")
    parser.add_argument("--command", default="signoff run", help="the command that made the run")
    parser.add_argument("--yield", dest="yield_csv", type=Path, default=ROOT / "doc" / "yield.csv")
    parser.add_argument("--yield-dnl", type=Path, default=ROOT / "doc" / "yield_dnl.csv")
    parser.add_argument("--folder", type=Path, default=ROOT / "doc")
    parser.add_argument("--checkout", type=Path, help="git checkout of the run (default: the build folder's parent)")
    args = parser.parse_args(argv)
    try:
        sheet = datasheet.Sheet(args.build, args.checkout or args.build.resolve().parent, args.command)
        names = write_all(sheet, datasheet.read_yield(args.yield_csv, args.yield_dnl), args.folder)
    except (datasheet.DatasheetError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: {', '.join(names)} written in {args.folder} from commit {sheet.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
