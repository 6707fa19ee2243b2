"""Bit errors of the loops bench, whose light is runs of eight '1's and eight '0's with +-20% steps.

The bits are counted from COUNT_AFTER after the first light, as the channel bench counts them, to
the last bit whose latency the record still holds.
"""

import sys

from taurx.channel import COUNT_AFTER
from taurx.measure import BIT, MeasureError, bit_errors, latency, light_and_output, lost_pulses, post, pulses

COLUMNS = ["time", "v(out)", "light"]


def figures(columns, vdd):
    time, light_level, out_level, light_pulses = light_and_output(columns, vdd)
    light_start = light_pulses[0].start
    start = light_start + COUNT_AFTER
    counted = [pulse for pulse in light_pulses if pulse.start >= start]
    if not counted:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the count starts")
    out_pulses = pulses(time, out_level, 0.5)
    delay = latency(counted, out_pulses)
    window = (start, time[-1] - delay - BIT)
    errors, bits = bit_errors(time, light_level, out_level, light_start, delay, window)
    return {"errors": errors, "bits_counted": bits, "lost_ones": lost_pulses(counted, out_pulses, delay, window),
            "latency_ns": delay * 1e9}, []


def main():
    return post("loops", "loops.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
