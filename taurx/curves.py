"""Datasheet curves drawn from the run folders of a signoff run or of signoff sim."""

import argparse
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402

from taurx.channel import COLUMNS, COUNT_AFTER, PATTERN
from taurx.measure import BIT, MeasureError, crossings, read_wrdata  # noqa: E402

SIZE = (6.0, 4.0)                  # inches at DPI, 600 by 400 px
DPI = 100
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
THRESHOLD_FIGURES = ["threshold.error_mv", "yield.error_mv"]


class CurveError(ValueError):
    pass


# RUN FOLDERS

def run_label(path):
    """Corner of the run folder that holds path, from the first line of the deck signoff wrote there."""
    folder = Path(path).parent
    try:
        first = (folder / "run.sp").read_text().splitlines()[0]
    except (OSError, IndexError):
        raise CurveError(f"no deck {folder / 'run.sp'} to name the corner") from None
    match = re.fullmatch(r"\* run at (\S+), (.+)", first.strip())
    if not match:
        raise CurveError(f"{folder / 'run.sp'}: the first line does not name the corner")
    return f"{match.group(1)} ({match.group(2)})", folder


def figure_and_axes(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=DPI, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, title, source, output):
    # A corner with its passives named runs past the width at 11 points
    figure.suptitle(title, fontsize=11 if len(title) <= 64 else 9)
    figure.text(0.01, 0.01, f"from {source}, drawn by taurx.curves", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    # A palette of 128 colours keeps an eye of a hundred faint traces well under 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Software", "taurx.curves")
    notes.add_text("Source", str(source))
    image.save(output, optimize=True, pnginfo=notes)


# CHANNEL RECORD

def channel_record(path):
    """The record's columns, its peak light, its first light and the pattern that the channel bench counts."""
    try:
        columns = read_wrdata(path, COLUMNS)
    except MeasureError as error:
        raise CurveError(str(error)) from None
    peak = np.max(columns["light"])
    if not peak > 0:
        raise CurveError(f"{path}: no light in the record")
    light_start = columns["time"][np.argmax(columns["light"] > peak / 2)]
    window = (light_start + COUNT_AFTER, light_start + COUNT_AFTER + PATTERN)
    if columns["time"][-1] < window[1]:
        raise CurveError(f"{path}: the record ends at {columns['time'][-1]:.4g} s, before the counted pattern does")
    return columns, peak, light_start, window


def eye(record, output):
    columns, peak, _, window = channel_record(record)
    time = columns["time"]
    difference = (columns["tia"] - columns["dum"]) * 1e3
    corner, folder = run_label(record)
    figure, (axes,) = figure_and_axes()

    # Traces of two bits, one bit apart, placed so that the crossings fall at half a bit and one and a
    # half bits. The phase is the circular mean of the crossings through the middle of the swing.
    counted = (time >= window[0]) & (time <= window[1])
    middle = (np.percentile(difference[counted], 2) + np.percentile(difference[counted], 98)) / 2
    edges = np.concatenate([crossings(time[counted], difference[counted], middle, direction) for direction in (1, -1)])
    if len(edges) < 8:
        raise CurveError(f"{record}: {len(edges)} crossings of {middle:.3g} mV in the counted pattern")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - window[0]) / BIT)))
    start = window[0] + (angle / (2 * np.pi) % 1) * BIT + BIT / 2
    traces = 0
    while start + 2 * BIT <= window[1]:
        inside = (time >= start) & (time <= start + 2 * BIT)
        if np.count_nonzero(inside) < 4:
            raise CurveError(f"{record}: fewer than 4 samples in the two bits from {start:.5g} s")
        axes.plot((time[inside] - start) * 1e9, difference[inside], color="tab:blue", linewidth=0.5, alpha=0.3)
        start += BIT
        traces += 1

    axes.set_xlim(0, 2 * BIT * 1e9)
    axes.set_xlabel("time within two bits (ns)")
    axes.set_ylabel("tia_out less dum_out (mV)")
    axes.grid(alpha=0.3)
    finish(figure, f"Eye at the TIA outputs, {peak * 1e6:.0f} uA peak light, corner {corner}",
           f"{folder}, {traces} traces of PRBS-7 from {window[0] * 1e6:.1f} us", output)


def agc(record, output, before=0.1e-6, after=1.0e-6):
    columns, peak, light_start, _ = channel_record(record)
    time = columns["time"]
    start, stop = light_start - before, light_start + after
    shown = (time >= start) & (time <= stop)
    if time[0] > start or np.count_nonzero(shown) < 10:
        raise CurveError(f"{record}: the record does not cover {start:.3g} to {stop:.3g} s")
    corner, folder = run_label(record)
    figure, axes = figure_and_axes(2)
    t = time[shown] * 1e6
    axes[0].plot(t, columns["agc_gate"][shown], color="tab:red", linewidth=0.9)
    axes[0].set_ylabel("agc_gate (V)")
    axes[1].plot(t, (columns["tia"][shown] - columns["dum"][shown]) * 1e3, color="tab:blue", linewidth=0.5)
    axes[1].set_ylabel("tia_out less dum_out (mV)")
    axes[1].set_xlabel("time (us)")
    for each in axes:
        each.axvline(light_start * 1e6, color="gray", linestyle=":", linewidth=0.8)
        each.grid(alpha=0.3)
    finish(figure, f"AGC acquisition at {peak * 1e6:.0f} uA peak light, corner {corner}",
           f"{folder}, light from {light_start * 1e6:.2f} us", output)


# NOISE

def spectrum(path, name):
    """Frequency and one column of a wrdata file with the frequency as its scale."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["frequency", name]:
        raise CurveError(f"{path}: the header is not 'frequency {name}'")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise CurveError(f"{path}: a line is not two numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise CurveError(f"{path}: {len(lines) - 1} rows do not fit two columns")
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data <= 0):
        raise CurveError(f"{path}: frequencies must rise and every value must be positive")
    return data[:, 0], data[:, 1]


def noise(density_file, transimpedance_file, output):
    frequency, density = spectrum(density_file, "onoise_spectrum")
    gain_frequency, transimpedance = spectrum(transimpedance_file, "transimpedance")

    # The AC sweep's points sit a few ppm from the noise sweep's, so the gain is interpolated on log axes
    if frequency[0] < gain_frequency[0] * (1 - 1e-6) or frequency[-1] > gain_frequency[-1] * (1 + 1e-6):
        raise CurveError(f"{transimpedance_file} does not span the noise sweep")
    gain = np.exp(np.interp(np.log(frequency), np.log(gain_frequency), np.log(transimpedance)))
    input_density = density / gain * 1e12

    corner, folder = run_label(density_file)
    figure, (axes,) = figure_and_axes()
    axes.loglog(frequency, input_density, color="tab:blue")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axes.grid(which="both", alpha=0.3)
    finish(figure, f"Input-referred noise at dark, maximum gain, corner {corner}", folder, output)


# THRESHOLD ERROR

def figures_of_rows(config):
    """Spec row name to figure, from a configuration and the files it includes.

    Included files are named from the project's root, as signoff reads them, so this runs from there.
    """
    found, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CurveError(f"cannot read {path}: {error}") from None
        included = settings.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in settings.get("spec", []):
            found[row.get("name")] = row.get("figure")
    return found


def read_values(path):
    """(row, where, value, unit) of every line of a values.csv that signoff wrote."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise CurveError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    result = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row, where, value, unit, _ = line
            result.append((row, where, float(value), unit))
        except ValueError:
            raise CurveError(f"{path}:{number}: not a row of five fields with a number") from None
    return result


def threshold_samples(values, rows, figure):
    """Value and unit of each run of figure; rows that share the figure give the same runs once."""
    named = {row for row, name in rows.items() if name == figure}
    if not named:
        raise CurveError(f"no row of the configuration has the figure {figure}")
    found, units = {}, set()
    for row, where, value, unit in values:
        if row in named:
            if found.setdefault(where, value) != value:
                raise CurveError(f"{figure} has two values at {where}")
            units.add(unit)
    if not found:
        raise CurveError(f"the values hold no run of {figure} (rows {', '.join(sorted(named))})")
    if len(units) != 1:
        raise CurveError(f"{figure} has units {sorted(units)}")
    return found, units.pop()


def threshold(values_file, config, output, wanted=THRESHOLD_FIGURES):
    values, rows = read_values(values_file), figures_of_rows(config)
    samples = {figure: threshold_samples(values, rows, figure) for figure in wanted}
    units = {unit for _, unit in samples.values()}
    if len(units) != 1:
        raise CurveError(f"the figures have different units: {sorted(units)}")

    figure, (axes,) = figure_and_axes()
    everything = np.concatenate([list(found.values()) for found, _ in samples.values()])
    edges = np.histogram_bin_edges(everything, bins=min(30, max(8, len(everything) // 4)))
    corners = set()
    for name, (found, _) in samples.items():
        corners |= {where.split()[0] for where in found}
        axes.hist(list(found.values()), bins=edges, alpha=0.6, label=f"{name}, {len(found)} runs")
    axes.set_xlabel(f"threshold error ({units.pop()})")
    axes.set_ylabel("runs")
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, f"Threshold error after calibration, corner {', '.join(sorted(corners))}",
           Path(values_file).parent, output)


# COMMAND LINE

KINDS = {"eye": (eye, 1), "agc": (agc, 1), "noise": (noise, 2), "threshold": (threshold, 2)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taurx.curves")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("files", nargs="+", metavar="INPUT... OUTPUT.png")
    parser.add_argument("--figure", action="append", help="threshold: a figure to draw (default: both)")
    args = parser.parse_args(argv)
    function, inputs = KINDS[args.kind]
    if len(args.files) != inputs + 1 or not args.files[-1].endswith(".png"):
        parser.error(f"{args.kind} takes {inputs} input file(s) and an output .png")
    if args.figure and args.kind != "threshold":
        parser.error("--figure is for threshold only")
    extra = {"wanted": args.figure} if args.figure else {}
    try:
        function(*args.files, **extra)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
