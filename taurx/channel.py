"""Figures of the channel bench, from the waveforms that benches/channel.sp writes."""

import sys

import numpy as np

from taurx.measure import (BIT, MeasureError, bit_errors, crossings, edges_between, latency, light_and_output,
                           lost_pulses, post, pulses, width_distortion)

COUNT_AFTER = 1e-6            # first light to the counted pattern
PATTERN = 127 * BIT

COLUMNS = ["time", "v(out)", "v(en)", "v(cal_done)", "cal", "tia", "dum", "agc_gate", "vsw_drop", "light", "idd"]


def swings(time, tia, dum, light_pulses):
    """Depth of every light pulse at the true TIA output below the dummy's level."""
    result = []
    for pulse in light_pulses:
        inside = (time >= pulse.start) & (time <= pulse.end + 3e-9)
        if not np.any(inside):
            raise MeasureError(f"no sample inside the light pulse at {pulse.start:.4g}")
        result.append(np.mean(dum[inside]) - np.min(tia[inside]))
    return np.array(result)


def settle_time(light_pulses, depth, target, tolerance=0.05):
    """First light pulse to the end of the last pulse whose depth is outside tolerance of target."""
    if not light_pulses or len(light_pulses) != len(depth):
        raise MeasureError("no pulses to judge settling")
    if not target > 0:
        raise MeasureError("the regulated swing must be positive")
    outside = np.nonzero(np.abs(depth - target) > tolerance * target)[0]
    if len(outside) == 0:
        return 0.0
    return light_pulses[outside[-1]].end - light_pulses[0].start


def own_vsw(time, cal, drop, window):
    """Step of the drop across the Vsw resistors between the end of calibration and the counted window."""
    rises, falls = crossings(time, cal, 0.5, +1), crossings(time, cal, 0.5, -1)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0] - 0.2e-6:
        raise MeasureError("cal is not one pulse long enough to read the Vsw resistors")
    calibrating = (time > falls[0] - 0.2e-6) & (time < falls[0] - 0.02e-6)
    counted = (time >= window[0]) & (time < window[1])
    return float(np.median(drop[counted]) - np.median(drop[calibrating]))


def figures(columns, vdd):
    """Every figure that the record allows, and the reasons for those it does not.

    The light may start at any bit boundary; one pattern is counted from COUNT_AFTER later.
    """
    time, light_level, out_level, light_pulses = light_and_output(columns, vdd)
    light_start = light_pulses[0].start
    window = (light_start + COUNT_AFTER, light_start + COUNT_AFTER + PATTERN)
    if time[-1] < window[1] + 20e-9:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the counted pattern does")
    out_pulses = pulses(time, out_level, 0.5)
    counted = [pulse for pulse in light_pulses if window[0] <= pulse.start < window[1]]
    result, problems = {}, []

    def attempt(function):
        try:
            function()
        except MeasureError as error:
            problems.append(str(error))

    def calibration():
        en_rise = crossings(time, columns["v(en)"] / vdd, 0.5, +1)
        done_rise = crossings(time, columns["v(cal_done)"] / vdd, 0.5, +1)
        if not len(en_rise) or not len(done_rise):
            raise MeasureError("en or cal_done never rises")
        result["cal_time_us"] = (done_rise[0] - en_rise[0]) * 1e6
        result["dark_edges"] = edges_between(time, out_level, 0.5, en_rise[0], light_start)

    def data():
        delay = latency(counted, out_pulses)
        errors, _ = bit_errors(time, light_level, out_level, light_start, delay, window)
        if "dark_edges" not in result:
            raise MeasureError("bit errors need the dark edges as well")
        result["errors"] = errors + result["dark_edges"]
        result["lost_ones"] = lost_pulses(counted, out_pulses, delay, window)
        result["latency_ns"] = delay * 1e9
        distortion = width_distortion(light_pulses, out_pulses, delay, window) * 1e9
        result["pwd_ns"] = [float(np.max(distortion)), float(np.min(distortion))]

    def regulation():
        vsw = own_vsw(time, columns["cal"] / vdd, columns["vsw_drop"], window)
        depth = swings(time, columns["tia"], columns["dum"], light_pulses)
        result["vsw_mv"] = vsw * 1e3
        result["swing_mv"] = float(np.mean(depth[[p.start >= window[0] for p in light_pulses]])) * 1e3
        result["agc_settle_us"] = settle_time(light_pulses, depth, vsw) * 1e6

    def supply():
        receiving = time >= window[0]
        current, when = columns["idd"][receiving], time[receiving]
        result["idd_ma"] = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(when))
                                 / (when[-1] - when[0])) * 1e3

    for step in (calibration, data, regulation, supply):
        attempt(step)
    return result, problems


def main():
    return post("channel", "channel.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
