"""Figures of the threshold bench: decision level before and after calibration against the sample's levels."""

import sys

import numpy as np

from taurx.measure import MeasureError, crossings, post

BEFORE = (0.3e-6, 1.3e-6)          # first light triangle, channel in reset
AFTER = (4.1e-6, 5.1e-6)           # second triangle, calibrated
DARK = (3.95e-6, 4.1e-6)
SQUARE = (5.2e-6, 6.5e-6)
SQUARE_PERIOD = 100e-9
SQUARE_HIGH = (10e-9, 50e-9)       # inside each period, where the '1' level is flat

COLUMNS = ["time", "v(out)", "v(cal_done)", "tia", "dum", "limiter", "light"]


def decision_level(time, signal, decision, level, window):
    """Mean of signal at the last rising and the last falling crossing of decision through level.

    The rising crossing is looked for before the middle of window (the light's peak) and the falling
    one after it, so that a glitch while the channel settles at the start of the window is passed over.
    """
    middle = (window[0] + window[1]) / 2
    first = (time >= window[0]) & (time <= middle)
    second = (time >= middle) & (time <= window[1])
    going = crossings(time[first], decision[first], level, +1)
    coming = crossings(time[second], decision[second], level, -1)
    if not len(going) or not len(coming):
        raise MeasureError(f"{len(going)} rising and {len(coming)} falling decisions in {window}")
    return float(np.interp(going[-1], time, signal) + np.interp(coming[-1], time, signal)) / 2


def one_level(time, signal, window, period, high, cycles=3):
    """Mean of signal over the flat part of the last few high phases of a square wave."""
    values = []
    for k in range(1, cycles + 1):
        start = window[1] - k * period
        inside = (time >= start + high[0]) & (time <= start + high[1])
        if not np.any(inside):
            raise MeasureError("no sample inside a high phase of the square wave")
        values.append(np.mean(signal[inside]))
    return float(np.mean(values))


def figures(columns, vdd):
    """Every figure that the record allows, and the reasons for those it does not."""
    time = columns["time"]
    if time[-1] < SQUARE[1] - 1e-9:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s")
    done = crossings(time, columns["v(cal_done)"] / vdd, 0.5, +1)
    if len(done) != 1 or done[0] > DARK[0]:
        raise MeasureError("calibration did not finish before the dark level is taken")
    signal = columns["tia"] - columns["dum"]
    dark = (time >= DARK[0]) & (time <= DARK[1])
    v0 = float(np.mean(signal[dark]))
    v1 = one_level(time, signal, SQUARE, SQUARE_PERIOD, SQUARE_HIGH)
    if not v1 < v0:
        raise MeasureError("the '1' level is not below the dark level")
    middle = (v0 + v1) / 2
    result = {"dark_offset_mv": v0 * 1e3, "swing_mv": (v0 - v1) * 1e3}
    problems = []
    # lim_p - lim_n falls as light rises; out rises
    for name, decision, level, window in (("error_mv", columns["v(out)"] / vdd, 0.5, AFTER),
                                          ("untrimmed_mv", -columns["limiter"], 0.0, BEFORE)):
        try:
            result[name] = (decision_level(time, signal, decision, level, window) - middle) * 1e3
        except MeasureError as error:
            problems.append(f"{name}: {error}")
    return result, problems


def main():
    return post("threshold", "threshold.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
