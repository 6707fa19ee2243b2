import numpy as np
import pytest

from taurx.measure import MeasureError
from taurx.ripple import QUIET, RIPPLE, added_distortion
from taurx.threshold import AFTER, AGC_BITS, BEFORE, SQUARE, TRIM_BITS, decision_level, decisions, figures

NS = 1e-9
VDD = 1.8


def triangle(time, window, peak):
    middle = (window[0] + window[1]) / 2
    rising = (time - window[0]) / (middle - window[0])
    falling = (window[1] - time) / (window[1] - middle)
    return peak * np.clip(np.minimum(rising, falling), 0, 1)


def code_columns(time, names, code):
    return {name: np.full_like(time, VDD * ((code >> (len(names) - 1 - index)) & 1))
            for index, name in enumerate(names)}


def threshold_record(before_mv=-30.0, after_mv=-41.0, delay=5 * NS, agc=70, trim=150, drift_mv_per_us=0.0):
    time = np.arange(0, 7.0e-6, 0.2 * NS)
    depth = 0.1 * (triangle(time, BEFORE, 1) + triangle(time, AFTER, 1))
    square = (time >= SQUARE[0]) & (((time - SQUARE[0]) % 100e-9) < 50e-9)
    one = 0.08 + drift_mv_per_us * 1e-3 * (time - SQUARE[0]) * 1e6
    signal = -np.where(square, one, depth)
    # the decision follows the signal after a delay, so the up and down crossings straddle the threshold
    late = np.interp(time - delay, time, signal)
    limiter = np.where(time < 2e-6, late - before_mv * 1e-3, 0.0)
    out = np.where((time > 3.9e-6) & (late < after_mv * 1e-3), VDD, 0.0)
    clock = VDD * (((time - 50 * NS) % (100 * NS)) < 50 * NS)
    record = {"time": time, "v(out)": out, "v(cal_done)": VDD * (time > 3.9e-6), "tia": 0.6 + signal,
              "dum": np.full_like(time, 0.6), "limiter": limiter, "light": -signal * 1e-4, "v(clk)": clock,
              "v(sa_q1)": np.zeros_like(time), "v(sa_q0)": np.full_like(time, VDD),
              "cal": VDD * ((time > 1.5e-6) & (time < 3.8e-6))}
    record.update(code_columns(time, AGC_BITS, agc))
    record.update(code_columns(time, TRIM_BITS, trim))
    return record


def test_threshold_known_answer():
    result, problems = figures(threshold_record(), VDD)
    assert problems == []
    assert result["swing_mv"] == pytest.approx(80.0, abs=0.01)
    assert result["error_mv"] == pytest.approx(-1.0, abs=0.05)
    assert result["untrimmed_mv"] == pytest.approx(10.0, abs=0.05)
    assert result["dark_offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_threshold_drift_of_the_one_level():
    result, problems = figures(threshold_record(drift_mv_per_us=0.5), VDD)
    assert result["one_drift_mv"] == pytest.approx(0.1, abs=1e-3)
    assert "error_mv" in result and problems == []
    result, problems = figures(threshold_record(drift_mv_per_us=-2.0), VDD)
    assert result["one_drift_mv"] == pytest.approx(0.4, abs=1e-3)
    assert "error_mv" not in result
    assert any("not settled" in problem for problem in problems)


def test_threshold_codes_and_their_margin():
    result = figures(threshold_record(agc=70, trim=150), VDD)[0]
    assert (result["agc_code"], result["chain_code"], result["code_margin"]) == (70, 70, 57)
    assert figures(threshold_record(agc=3, trim=200), VDD)[0]["code_margin"] == 3
    assert figures(threshold_record(agc=60, trim=250), VDD)[0]["code_margin"] == 5


def test_threshold_code_at_an_end_has_no_margin():
    assert figures(threshold_record(agc=0, trim=150), VDD)[0]["code_margin"] == 0
    assert figures(threshold_record(agc=127, trim=150), VDD)[0]["code_margin"] == 0
    assert figures(threshold_record(agc=64, trim=255), VDD)[0]["code_margin"] == 0


def test_decisions_list_every_cycle_while_cal_is_high():
    rows = decisions(threshold_record(agc=9, trim=201), VDD)
    assert len(rows) == 23
    assert all(row[1:] == (9, 201, 0, 1) for row in rows)


def test_threshold_sign_follows_the_crossing():
    assert figures(threshold_record(after_mv=-39.0), VDD)[0]["error_mv"] == pytest.approx(1.0, abs=0.05)


def test_threshold_above_the_dark_level_leaves_untrimmed_unmeasured():
    result, problems = figures(threshold_record(before_mv=5.0), VDD)
    assert "untrimmed_mv" not in result and problems
    assert result["error_mv"] == pytest.approx(-1.0, abs=0.05)


def test_decision_level_passes_over_a_settling_glitch():
    time = np.arange(0, 1000, 1.0)
    signal = -np.minimum(time, 1000 - time) / 500.0
    decision = (signal < -0.4).astype(float)
    decision[10:13] = 1.0
    assert decision_level(time, signal, decision, 0.5, (0, 1000)) == pytest.approx(-0.4, abs=0.01)
    with pytest.raises(MeasureError):
        decision_level(time, signal, np.zeros_like(time), 0.5, (0, 1000))


def ripple_record(extra):
    time = np.arange(3.0e-6, 7.45e-6, 0.05 * NS)
    light = np.zeros_like(time)
    out = np.zeros_like(time)
    start = QUIET[0] + 12.5 * NS
    while start < RIPPLE[1] - 50 * NS:
        width = 25 * NS
        light[(time >= start) & (time < start + width)] = 1.0
        widen = extra if start >= RIPPLE[0] else 0.0
        out[(time >= start + 4 * NS) & (time < start + 4 * NS + width + widen)] = VDD
        start += 100 * NS
    return {"time": time, "v(out)": out, "light": light * 10e-6}


def test_ripple_added_width():
    assert added_distortion(ripple_record(0.6 * NS), VDD) == pytest.approx(0.6 * NS, abs=0.06 * NS)
    assert added_distortion(ripple_record(-0.9 * NS), VDD) == pytest.approx(0.9 * NS, abs=0.06 * NS)


def test_ripple_short_record_fails():
    columns = ripple_record(0.0)
    short = {name: values[: len(values) // 2] for name, values in columns.items()}
    with pytest.raises(MeasureError):
        added_distortion(short, VDD)
