import numpy as np
import pytest

from taurx.loops import figures
from taurx.measure import MeasureError

NS = 1e-9
VDD = 1.8
PERIOD = 200 * NS


def record(delay=5 * NS, late=None, lost=None, end=5.4e-6):
    """Runs of eight '1's and eight '0's from 200 ns; out follows after delay.

    late = (run, ns) starts that run's output ns later and ends it on time; lost = run drops it.
    """
    time = np.arange(0, end, 0.1 * NS)
    light = np.zeros_like(time)
    out = np.zeros_like(time)
    run = 0
    start = 200 * NS
    while start + PERIOD / 2 < end:
        light[(time >= start) & (time < start + PERIOD / 2)] = 1.0
        rise, fall = start + delay, start + delay + PERIOD / 2
        if late is not None and late[0] == run:
            rise += late[1] * NS
        if run != lost:
            out[(time >= rise) & (time < fall)] = VDD
        run += 1
        start += PERIOD
    return {"time": time, "v(out)": out, "light": 100e-6 * light}


def test_clean_record():
    result, problems = figures(record(), VDD)
    assert problems == []
    assert result["errors"] == 0 and result["lost_ones"] == 0
    assert result["latency_ns"] == pytest.approx(5.0, abs=0.2)
    # from 1.2 us to the last bit whose latency the record holds
    assert result["bits_counted"] == pytest.approx((5.4e-6 - 1.2e-6 - 5 * NS) / 12.5e-9, abs=1)


def test_run_two_bits_late_counts_two():
    result, _ = figures(record(late=(6, 24)), VDD)
    assert result["errors"] == 2 and result["lost_ones"] == 0


def test_lost_run_counts_eight():
    result, _ = figures(record(lost=8), VDD)
    assert result["errors"] == 8 and result["lost_ones"] == 1


def test_loss_before_the_count_is_not_counted():
    result, _ = figures(record(lost=3), VDD)
    assert result["errors"] == 0


def test_no_light_or_no_output_fails():
    dark = record()
    dark["light"] = np.zeros_like(dark["time"])
    with pytest.raises(MeasureError):
        figures(dark, VDD)
    silent = record()
    silent["v(out)"] = np.zeros_like(silent["time"])
    with pytest.raises(MeasureError):
        figures(silent, VDD)


def test_record_ending_before_the_count_fails():
    with pytest.raises(MeasureError):
        figures(record(end=1.1e-6), VDD)
