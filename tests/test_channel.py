import numpy as np
import pytest

from taurx.channel import figures
from taurx.light import pwl_points, prbs7
from taurx.measure import crossings

NS = 1e-9
VDD = 1.8


def record(widen=0.3 * NS, delay=5 * NS, glitch=None, swing=0.08, start_ns=3200.0, end=5.9e-6, dark_from=None):
    time = np.arange(0, end, 0.05 * NS)
    points = pwl_points(np.tile(prbs7(), 3), start_ns)
    light = np.interp(time, [p[0] * NS for p in points], [p[1] for p in points])
    out = np.zeros_like(time)
    for rise, fall in zip(crossings(time, light, 0.5, +1), crossings(time, light, 0.5, -1)):
        out += VDD * (np.clip((time - (rise + delay - widen / 2)) / (0.1 * NS) + 0.5, 0, 1)
                      - np.clip((time - (fall + delay + widen / 2)) / (0.1 * NS) + 0.5, 0, 1))
    if glitch is not None:
        out[(time >= glitch) & (time < glitch + 2 * NS)] = VDD
    if dark_from is not None:
        out[(time >= dark_from) & (time < dark_from + 100 * NS)] = 0.0
    step = lambda at: VDD * (time >= at)
    return {
        "time": time, "v(out)": out, "v(en)": step(0.2e-6), "v(cal_done)": step(2.65e-6),
        "tia": 0.6 - swing * light, "dum": np.full_like(time, 0.6), "cal": step(0.45e-6) - step(2.55e-6),
        "vsw_drop": 0.3 + 0.08 * (time > 2.55e-6),
        "light": 10e-6 * light, "idd": np.full_like(time, 5e-3), "agc_gate": np.zeros_like(time),
    }


def test_clean_record():
    result, problems = figures(record(), VDD)
    assert problems == []
    assert result["errors"] == 0 and result["dark_edges"] == 0
    assert result["pwd_ns"] == pytest.approx([0.3, 0.3], abs=0.02)
    assert result["cal_time_us"] == pytest.approx(2.45, abs=1e-3)
    assert result["idd_ma"] == pytest.approx(5.0)
    assert result["swing_mv"] == pytest.approx(80.0, rel=1e-3)
    assert result["agc_settle_us"] == 0.0


def test_narrow_pulses_give_negative_distortion():
    result, _ = figures(record(widen=-0.6 * NS), VDD)
    assert result["pwd_ns"] == pytest.approx([-0.6, -0.6], abs=0.02)


def test_dark_glitch_counts_as_errors():
    result, _ = figures(record(glitch=3.0e-6), VDD)
    assert result["dark_edges"] == 2
    assert result["errors"] == 2


def test_swing_off_target_is_unsettled():
    result, _ = figures(record(swing=0.1), VDD)
    assert result["agc_settle_us"] > 2.5


def test_short_record_fails():
    columns = record()
    short = {name: values[: len(values) // 2] for name, values in columns.items()}
    with pytest.raises(ValueError):
        figures(short, VDD)


def test_vsw_needs_the_calibration_pulse():
    columns = record()
    columns["cal"] = np.zeros_like(columns["time"])
    result, problems = figures(columns, VDD)
    assert "agc_settle_us" not in result and any("cal" in problem for problem in problems)
    assert result["errors"] == 0


def test_count_follows_a_later_light():
    result, problems = figures(record(start_ns=4500.0, end=7.15e-6, widen=0.5 * NS, glitch=5.4e-6), VDD)
    assert problems == []
    assert result["dark_edges"] == 0
    assert result["errors"] == 0 and result["lost_ones"] == 0
    assert result["pwd_ns"] == pytest.approx([0.5, 0.5], abs=0.02)


def test_loss_inside_a_later_count_is_seen():
    result, _ = figures(record(start_ns=4500.0, end=7.15e-6, dark_from=6.0e-6), VDD)
    assert result["errors"] > 0 and result["lost_ones"] > 0


def test_record_shorter_than_a_later_count_fails():
    with pytest.raises(ValueError):
        figures(record(start_ns=4500.0, end=6.9e-6), VDD)
