import math
from dataclasses import replace

import numpy as np
import pytest

from taurx import agc_model as loop_model
from taurx.light import prbs7
from taurx.model import ModelError

LAW = loop_model.exponential_law(16.0, 0.5, 0.036)
LOOP = loop_model.Loop(gate_rest_v=0.5)


# GAIN LAW

def test_exponential_law_slope_and_travel():
    assert LAW.slope(100.0, 80.0) == pytest.approx(80.0 / 36.0, rel=1e-3)
    assert LAW.settled_gate(500.0, 80.0) == pytest.approx(0.5 + 0.036 * math.log(100.0), abs=1e-4)
    assert LAW.travel(80.0) == pytest.approx(0.036 * math.log(100.0), abs=2e-3)


def test_law_between_levels_follows_log_current():
    assert LAW.swing(0.6, 40.0) == pytest.approx(40.0 * 16.0 * math.exp(-0.1 / 0.036), rel=1e-6)


@pytest.mark.parametrize("swing", [((1.0, 0.0),), ((1.0, float("nan")),), ((1.0, 2.0),)])
def test_law_refuses_bad_swings(swing):
    with pytest.raises(ModelError):
        loop_model.GainLaw((10.0,), (0.0, 1.0), swing)


def test_law_from_sweep_and_garbled_lines():
    lines = [f"law = {level} {gate} {level * 16.0 * math.exp(-gate / 0.1)}"
             for level in (10, 100) for gate in (0.0, 0.5, 1.0)]
    law = loop_model.gain_law_from_sweep("\n".join(lines), (10, 100))
    assert law.swing(0.5, 10.0) == pytest.approx(160.0 * math.exp(-5.0), rel=1e-6)
    with pytest.raises(ModelError):
        loop_model.gain_law_from_sweep("\n".join(lines[:-1]), (10, 100))
    with pytest.raises(ModelError):
        loop_model.gain_law_from_sweep("\n".join(lines + ["law = 10 0.7"]), (10, 100))
    with pytest.raises(ModelError):
        loop_model.gain_law_from_sweep("\n".join(lines), (10, 100, 500))


# BLOCK FIGURES

FIGURES = {"vsw_mv": 75.0, "tia_ns": 2.1, "latency_ns": 2.2, "window_delay_ns": 3.1, "k_per_s": 3.5e6,
           "slew_up_v_per_us": 1.9, "slew_down_v_per_us": 2.2, "dc_gain": 8000.0, "gate_rest_v": 0.45}


def test_loop_from_figures():
    text = "\n".join(f"{name} = {value}" for name, value in FIGURES.items())
    loop = loop_model.loop_from_figures(text)
    assert (loop.k_per_s, loop.slew_v_per_us, loop.slew_down_v_per_us) == (3.5e6, 1.9, 2.2)
    assert loop.gate_rest_v == 0.45


@pytest.mark.parametrize("name, value", [("k_per_s", None), ("k_per_s", "fast"), ("dc_gain", "-5"),
                                         ("tia_ns", "nan")])
def test_loop_from_missing_or_garbled_figure(name, value):
    figures = dict(FIGURES)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ModelError):
        loop_model.loop_from_figures("\n".join(f"{key} = {number}" for key, number in figures.items()))


# LOOP

def test_first_order_loop_has_its_time_constant():
    """Linear range only, a fast TIA and a detector that follows both ways: error decays with 1/(K S)."""
    loop = replace(LOOP, tia_ns=0.01, attack_ns=0.05, release_ns=0.05, release_mv_per_us=1e6,
                   release_band_mv=1e3, latency_ns=0.0, window_delay_ns=0.2, dc_gain=1e12)
    time_ns = np.arange(0.0, 600.0, 0.1)
    settled = LAW.settled_gate(100.0, 80.0)
    trace = loop_model.simulate(LAW, loop, time_ns, np.full_like(time_ns, 100.0), gate_v=settled - 0.004,
                                held_mv=80.0)
    error = trace["held"] - 80.0
    early, late = np.searchsorted(time_ns, 50.0), np.searchsorted(time_ns, 300.0)
    tau = (time_ns[late] - time_ns[early]) / math.log(error[early] / error[late])
    assert tau == pytest.approx(1e9 / (4e6 * 80.0 / 36.0), rel=0.03)


def gate_ripple_mv(loop):
    bits = np.resize(prbs7(), 300)
    time_ns = np.arange(0.0, 50.0 + 300 * 12.5, 0.1)
    light = loop_model.light_wave(time_ns, bits, 50.0, 100.0)
    trace = loop_model.simulate(LAW, loop, time_ns, light, gate_v=LAW.settled_gate(100.0, 80.0), held_mv=80.0)
    last = time_ns > time_ns[-1] - 1500.0
    return 1e3 * np.ptp(trace["gate"][last])


def test_first_cut_limit_cycles_and_new_loop_holds():
    assert gate_ripple_mv(loop_model.first_cut(LOOP)) > 2.0
    assert gate_ripple_mv(LOOP) < 0.5
    assert loop_model.step_case(LAW, loop_model.first_cut(LOOP), 100.0)["gate_overshoot_pct"] > 20.0
    assert loop_model.step_case(LAW, LOOP, 100.0)["gate_overshoot_pct"] < 10.0


def test_new_loop_acquires_from_maximum_gain():
    case = loop_model.prbs_case(LAW, LOOP, 500.0, 3)
    assert case["lost_pulses"] == 0
    assert 0.0 < case["settle_us"] < 0.5
    assert 0.0 < case["edge_pickup_mv"] < 0.2


def test_timer_raises_the_gain_after_dark():
    time_ns = np.arange(0.0, 3000.0, 0.1)
    trace = loop_model.simulate(LAW, LOOP, time_ns, np.zeros_like(time_ns), gate_v=0.8, held_mv=80.0)
    assert trace["gate"][np.searchsorted(time_ns, 900.0)] > 0.75
    assert trace["gate"][-1] == pytest.approx(LOOP.gate_rest_v)


# FIGURES OF A RECORD

def test_settle_and_lost_pulses_on_known_records():
    pulses = [(0.0, 12.5, 100.0), (50.0, 62.5, 79.0), (100.0, 112.5, 90.0), (150.0, 162.5, 80.0)]
    assert loop_model.settle_us(pulses, 80.0) == pytest.approx(0.1125)
    assert loop_model.settle_us(pulses[3:], 80.0) == 0.0
    bits = np.array([1, 0, 0, 1, 1, 0, 0, 0, 1, 0])
    time_ns = np.arange(0.0, 200.0, 0.1)
    decision = ((time_ns > 5) & (time_ns < 15)) | ((time_ns > 110) & (time_ns < 120))
    assert loop_model.lost_pulses(time_ns, decision, bits, 0.0, 2.5) == 1
    with pytest.raises(ModelError):
        loop_model.settle_us([], 80.0)


# BLOCK RUNS OF THE MODEL BENCH

def test_first_order_time_constant_of_a_step():
    from taurx.agc_model_bench import first_order_ns
    time_ns = np.arange(0.0, 60.0, 0.01)
    for tau in (1.5, 3.0):
        depth = 80.0 * (1 - np.exp(-np.clip(time_ns - 20.0, 0, None) / tau))
        assert first_order_ns(time_ns, depth, 80.0, 20.0) == pytest.approx(tau, rel=0.01)
    with pytest.raises(ModelError):
        first_order_ns(time_ns, np.zeros_like(time_ns), 80.0, 20.0)
