"""Edges, pulse widths, bit errors and settling of the channel's waveforms."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BIT = 12.5e-9                 # s, 80 Mbit/s


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as arrays by name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows do not fit the {len(header)} columns")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


# EDGES

def crossings(time, value, level, direction):
    """Interpolated times where value crosses level, rising (+1) or falling (-1)."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError("direction must be +1 or -1")
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


@dataclass
class Pulse:
    start: float
    end: float

    @property
    def width(self):
        return self.end - self.start


def pulses(time, value, level):
    """High pulses as (start, end) pairs; a pulse still high at either end of the record is dropped."""
    rises = crossings(time, value, level, +1)
    falls = crossings(time, value, level, -1)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            result.append(Pulse(rise, later[0]))
    return result


# CHANNEL FIGURES

def light_and_output(columns, vdd):
    """Time, light and out as shares of their full scale, and the light's whole pulses."""
    time = columns["time"]
    peak = np.max(columns["light"])
    if not peak > 0:
        raise MeasureError("no light in the record")
    light_level = columns["light"] / peak
    light_pulses = pulses(time, light_level, 0.5)
    if not light_pulses:
        raise MeasureError("no whole light pulse in the record")
    return time, light_level, columns["v(out)"] / vdd, light_pulses


def latency(light, output):
    """Median delay from each light pulse edge to the nearest output edge of the same sense."""
    if not light or not output:
        raise MeasureError("no pulses to take the latency from")
    delays = []
    out_starts = np.array([pulse.start for pulse in output])
    out_ends = np.array([pulse.end for pulse in output])
    for pulse in light:
        later = out_starts[out_starts > pulse.start]
        if len(later):
            delays.append(later[0] - pulse.start)
        later = out_ends[out_ends > pulse.end]
        if len(later):
            delays.append(later[0] - pulse.end)
    if not delays:
        raise MeasureError("no output edge follows the light")
    return float(np.median(delays))


def width_distortion(light, output, delay, window, bit=BIT):
    """Output width less light width for every light pulse that starts inside window (start, stop)."""
    out_starts = np.array([pulse.start for pulse in output])
    result = []
    for pulse in light:
        if not window[0] <= pulse.start < window[1]:
            continue
        if not len(out_starts):
            raise MeasureError("no output pulse in the window")
        nearest = int(np.argmin(np.abs(out_starts - (pulse.start + delay))))
        match = output[nearest]
        if abs(match.start - pulse.start - delay) > pulse.width / 2 + bit / 2:
            raise MeasureError(f"light pulse at {pulse.start:.4g} has no output pulse")
        result.append(match.width - pulse.width)
    if not result:
        raise MeasureError("no light pulse in the window")
    return np.array(result)


def lost_pulses(light, output, delay, window, bit=BIT):
    """Light pulses starting inside window that no output pulse overlaps, each shifted by delay."""
    lost = 0
    for pulse in light:
        if not window[0] <= pulse.start < window[1]:
            continue
        start, end = pulse.start + delay - bit / 2, pulse.end + delay + bit / 2
        lost += not any(out.start < end and out.end > start for out in output)
    return lost


def bit_errors(time, light_level, out_level, first_edge, delay, window, bit=BIT):
    """Bits whose output level at the bit centre plus delay differs from the light at the bit centre.

    first_edge is a light edge time (a bit boundary); bits are centred half a bit after each boundary.
    """
    count = 0
    errors = 0
    offset = (window[0] - first_edge) // bit
    centre = first_edge + (offset + 0.5) * bit
    while centre < window[1]:
        if centre >= window[0]:
            sent = np.interp(centre, time, light_level) > 0.5
            got = np.interp(centre + delay, time, out_level) > 0.5
            errors += int(sent != got)
            count += 1
        centre += bit
    if count == 0:
        raise MeasureError("no bit inside the window")
    if centre + delay - bit > time[-1]:
        raise MeasureError("the record ends before the last bit's latency")
    return errors, count


def edges_between(time, value, level, start, stop):
    """Edges of either sense inside (start, stop)."""
    every = np.concatenate([crossings(time, value, level, +1), crossings(time, value, level, -1)])
    return int(np.count_nonzero((every > start) & (every < stop)))


# BENCH POSTS

def post(bench, record, columns, figures):
    """Reads a bench's record from $SIGNOFF_DIR and prints every figure as 'name = value'.

    figures(columns, vdd) returns the figures and the reasons for those it could not take. A figure
    that could not be taken is left unprinted, so its row reads as not measured.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result, problems = figures(read_wrdata(folder / record, columns), vdd)
    except (KeyError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"{bench}: {problem}", file=sys.stderr)
    for name, value in result.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0
