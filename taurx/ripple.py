"""Figure of the ripple bench: the largest change of a pulse width when supply ripple is added."""

import sys

import numpy as np

from taurx.measure import BIT, MeasureError, latency, post, pulses, width_distortion

PATTERN = 127 * BIT
QUIET = (4.2e-6, 4.2e-6 + PATTERN)
RIPPLE = (QUIET[1], QUIET[1] + PATTERN)

COLUMNS = ["time", "v(out)", "light"]


def added_distortion(columns, vdd):
    time = columns["time"]
    if time[-1] < RIPPLE[1] + 20e-9:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the rippled period does")
    light = columns["light"]
    if not np.max(light) > 0:
        raise MeasureError("no light in the record")
    light_pulses = pulses(time, light / np.max(light), 0.5)
    out_pulses = pulses(time, columns["v(out)"] / vdd, 0.5)
    quiet_light = [p for p in light_pulses if QUIET[0] <= p.start < QUIET[1]]
    delay = latency(quiet_light, out_pulses)
    quiet = width_distortion(light_pulses, out_pulses, delay, QUIET)
    rippled = width_distortion(light_pulses, out_pulses, delay, RIPPLE)
    if len(quiet) != len(rippled):
        raise MeasureError(f"{len(quiet)} quiet pulses against {len(rippled)} rippled ones")
    return float(np.max(np.abs(rippled - quiet)))


def figures(columns, vdd):
    return {"pwd_added_ns": added_distortion(columns, vdd) * 1e9}, []


def main():
    return post("ripple", "ripple.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
