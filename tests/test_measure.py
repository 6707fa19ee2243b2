import numpy as np
import pytest

from taurx.channel import settle_time, swings
from taurx.measure import (MeasureError, Pulse, bit_errors, crossings, latency, lost_pulses, pulses, read_wrdata,
                           width_distortion)

NS = 1e-9


def square(time, edges, rise=0.2 * NS):
    """0/1 waveform high between each (start, end) pair, with linear edges of the given 0-100 % time."""
    level = np.zeros_like(time)
    for start, end in edges:
        up = np.clip((time - start) / rise + 0.5, 0, 1)
        down = np.clip((time - end) / rise + 0.5, 0, 1)
        level += up - down
    return level


TIME = np.arange(0, 400 * NS, 0.05 * NS)


# EDGES

def test_crossing_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, +1) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, -1) == pytest.approx([1.75])


def test_pulse_widths_and_senses():
    level = square(TIME, [(20 * NS, 32.5 * NS), (100 * NS, 125 * NS)])
    found = pulses(TIME, level, 0.5)
    assert [p.width / NS for p in found] == pytest.approx([12.5, 25.0], abs=1e-6)
    assert found[0].start == pytest.approx(20 * NS)
    # an inverted waveform gives the gaps, never the pulses
    gaps = pulses(TIME, 1 - level, 0.5)
    assert gaps[0].width / NS == pytest.approx(67.5, abs=1e-6)


# CHANNEL FIGURES

LIGHT = [Pulse(50 * NS, 62.5 * NS), Pulse(150 * NS, 175 * NS), Pulse(250 * NS, 287.5 * NS)]


def delayed(light, delay, widen):
    return [Pulse(p.start + delay, p.end + delay + extra) for p, extra in zip(light, widen)]


def test_distortion_known_values():
    output = delayed(LIGHT, 5 * NS, [0.7 * NS, -0.3 * NS, 0.1 * NS])
    found = width_distortion(LIGHT, output, 5 * NS, (0, 400 * NS)) / NS
    assert found == pytest.approx([0.7, -0.3, 0.1])
    assert max(found) == pytest.approx(0.7) and min(found) == pytest.approx(-0.3)


def test_distortion_worst_in_either_order():
    output = delayed(LIGHT, 5 * NS, [-0.9 * NS, 0.2 * NS, 1.4 * NS])
    found = width_distortion(LIGHT, output, 5 * NS, (0, 400 * NS)) / NS
    assert max(found) == pytest.approx(1.4) and min(found) == pytest.approx(-0.9)


def test_distortion_window_and_missing_pulse():
    output = delayed(LIGHT, 5 * NS, [0.5 * NS, 0.0, 0.0])
    assert width_distortion(LIGHT, output, 5 * NS, (100 * NS, 400 * NS)) / NS == pytest.approx([0.0, 0.0])
    with pytest.raises(MeasureError):
        width_distortion(LIGHT, output[:1], 5 * NS, (0, 400 * NS))


def test_lost_pulses_counts_light_with_no_output():
    light = [Pulse(10 * NS, 22.5 * NS), Pulse(50 * NS, 62.5 * NS), Pulse(100 * NS, 150 * NS)]
    output = [Pulse(15 * NS, 27 * NS), Pulse(106 * NS, 155 * NS)]
    assert lost_pulses(light, output, 5 * NS, (0, 200 * NS)) == 1
    assert lost_pulses(light, output, 5 * NS, (40 * NS, 200 * NS)) == 1
    assert lost_pulses(light, output, 5 * NS, (90 * NS, 200 * NS)) == 0
    assert lost_pulses(light, [], 5 * NS, (0, 200 * NS)) == 3


def test_latency_from_both_edges():
    output = delayed(LIGHT, 6 * NS, [0.0, 0.0, 0.0])
    assert latency(LIGHT, output) / NS == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        latency(LIGHT, [])


def test_bit_errors_counts_a_flipped_bit():
    bits = [0, 1, 1, 0, 1, 0, 0, 1] * 3
    edges, start = [], 10 * NS
    for index, bit in enumerate(bits):
        if bit:
            edges.append((start + index * 12.5 * NS, start + (index + 1) * 12.5 * NS))
    light = square(TIME, edges)
    out = square(TIME, [(a + 4 * NS, b + 4 * NS) for a, b in edges])
    window = (start, start + len(bits) * 12.5 * NS)
    assert bit_errors(TIME, light, out, start, 4 * NS, window) == (0, len(bits))
    flipped = out.copy()
    centre = start + 3.5 * 12.5 * NS + 4 * NS         # bit 3 is a '0'
    flipped[np.abs(TIME - centre) < 2 * NS] = 1.0
    assert bit_errors(TIME, light, flipped, start, 4 * NS, window)[0] == 1
    inverted = 1 - out
    assert bit_errors(TIME, light, inverted, start, 4 * NS, window)[0] == len(bits)


def test_settling_and_swing():
    depth = np.array([0.30, 0.12, 0.085, 0.079, 0.081, 0.080])
    light = [Pulse(k * 100 * NS, k * 100 * NS + 12.5 * NS) for k in range(6)]
    assert settle_time(light, depth, 0.080) / NS == pytest.approx(212.5)
    assert settle_time(light, depth * 0 + 0.080, 0.080) == 0.0
    with pytest.raises(MeasureError):
        settle_time(light, depth, -0.08)
    dum = np.full_like(TIME, 0.6)
    tia = 0.6 - 0.08 * square(TIME, [(p.start, p.end) for p in LIGHT])
    assert swings(TIME, tia, dum, LIGHT) == pytest.approx([0.08, 0.08, 0.08])


# FILES

def test_wrdata_reading(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(out) tia\n0 0 0.6\n1e-9 1.8 0.5\n")
    columns = read_wrdata(good, ["time", "v(out)", "tia"])
    assert columns["v(out)"][1] == 1.8
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["time", "v(out)"])
    with pytest.raises(MeasureError):
        read_wrdata(good, ["time", "dum"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["time"])
