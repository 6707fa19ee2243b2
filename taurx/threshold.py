"""Figures of the threshold bench: decision level before and after calibration against the sample's levels."""

import sys

import numpy as np

from taurx.measure import MeasureError, crossings, post

BEFORE = (1.3e-6, 1.8e-6)          # first light triangle, channel in reset
AFTER = (4.6e-6, 5.6e-6)           # second triangle, calibrated
DARK = (4.5e-6, 4.6e-6)
SQUARE = (5.7e-6, 7.0e-6)
SQUARE_PERIOD = 100e-9
SQUARE_HIGH = (10e-9, 50e-9)       # inside each period, where the '1' level is flat

AGC_BITS = [f"v(fsm_a{bit})" for bit in range(6, -1, -1)]
TRIM_BITS = [f"v(fsm_t{bit})" for bit in range(7, -1, -1)]
COLUMNS = (["time", "v(out)", "v(cal_done)", "tia", "dum", "limiter", "light", "v(clk)", "v(sa_q1)", "v(sa_q0)",
            "cal"] + AGC_BITS + TRIM_BITS)
DRIFT_SPAN = 200e-9
DRIFT_LIMIT_MV = 0.2               # a '1' level still moving more than this is not a settled loop's
THRESHOLD_CODE = 80
AGC_TOP = 127
CHAIN_TOP = 255 - THRESHOLD_CODE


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


def high_phase(time, signal, start, high):
    inside = (time >= start + high[0]) & (time <= start + high[1])
    if not np.any(inside):
        raise MeasureError("no sample inside a high phase of the square wave")
    return float(np.mean(signal[inside]))


def one_level(time, signal, window, period, high, cycles=3):
    """Mean of signal over the flat part of the last few high phases of a square wave."""
    return float(np.mean([high_phase(time, signal, window[1] - k * period, high) for k in range(1, cycles + 1)]))


def one_drift(time, signal, window, period, high, span=DRIFT_SPAN):
    """Last high phase's level less the one span earlier."""
    last = window[1] - period
    return high_phase(time, signal, last, high) - high_phase(time, signal, last - span, high)


def code_at(columns, names, index, vdd):
    """Integer held by the bit columns names (most significant first) at one sample."""
    value = 0
    for name in names:
        value = 2 * value + int(columns[name][index] > vdd / 2)
    return value


def decisions(columns, vdd):
    """Codes and comparator outputs just before each rising clock edge while cal is high."""
    time = columns["time"]
    rows = []
    for edge in crossings(time, columns["v(clk)"] / vdd, 0.5, +1):
        index = max(int(np.searchsorted(time, edge - 1e-9)) - 1, 0)
        if columns["cal"][index] > vdd / 2:
            rows.append((edge, code_at(columns, AGC_BITS, index, vdd), code_at(columns, TRIM_BITS, index, vdd),
                         int(columns["v(sa_q1)"][index] > vdd / 2), int(columns["v(sa_q0)"][index] > vdd / 2)))
    return rows


def search_codes(columns, vdd, at):
    """AGC code, chain code before k is added, and the least distance of either from its range's ends."""
    index = int(np.searchsorted(columns["time"], at))
    agc = code_at(columns, AGC_BITS, index, vdd)
    chain = code_at(columns, TRIM_BITS, index, vdd) - THRESHOLD_CODE
    return agc, chain, min(agc, AGC_TOP - agc, chain, CHAIN_TOP - chain)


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
    drift_mv = one_drift(time, signal, SQUARE, SQUARE_PERIOD, SQUARE_HIGH) * 1e3
    result = {"dark_offset_mv": v0 * 1e3, "swing_mv": (v0 - v1) * 1e3, "one_drift_mv": abs(drift_mv)}
    result["agc_code"], result["chain_code"], result["code_margin"] = search_codes(columns, vdd, DARK[0])
    problems = []
    settled = abs(drift_mv) <= DRIFT_LIMIT_MV
    if not settled:
        problems.append(f"error_mv: the '1' level moved by {drift_mv:.3g} mV over its last "
                        f"{DRIFT_SPAN * 1e9:.0f} ns, so the loop has not settled")
    # lim_p - lim_n falls as light rises; out rises
    for name, decision, level, window in (("error_mv", columns["v(out)"] / vdd, 0.5, AFTER),
                                          ("untrimmed_mv", -columns["limiter"], 0.0, BEFORE)):
        if name == "error_mv" and not settled:
            continue
        try:
            result[name] = (decision_level(time, signal, decision, level, window) - middle) * 1e3
        except MeasureError as error:
            problems.append(f"{name}: {error}")
    return result, problems


def trace(columns, vdd):
    """Figures, and the decision of each calibration cycle on standard error for the run's log."""
    for edge, agc, trim, sa2, sa1 in decisions(columns, vdd):
        print(f"threshold: cycle at {edge * 1e6:.2f} us, agc_trim {agc}, trim {trim}, SA2 {sa2}, SA1 {sa1}",
              file=sys.stderr)
    return figures(columns, vdd)


def main():
    return post("threshold", "threshold.txt", COLUMNS, trace)


if __name__ == "__main__":
    sys.exit(main())
