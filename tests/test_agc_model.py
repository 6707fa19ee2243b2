import math
from dataclasses import replace

import numpy as np
import pytest

from taurx import agc_model as loop_model
from taurx.light import prbs7
from taurx.model import ModelError

LAW = loop_model.exponential_law(16.0, 0.5, 0.036)
SIZED_LAW = loop_model.exponential_law(16.0, 0.1, 0.15, range_mv=550.0)    # S = 0.5 and 550 mV of range, near the TIA
LOOP = loop_model.Loop()


# GAIN LAW

def test_exponential_law_slope_and_travel():
    assert LAW.slope(100.0, 80.0) == pytest.approx(80.0 / 36.0, rel=1e-3)
    assert LAW.settled_gate(500.0, 80.0) == pytest.approx(0.5 + 0.036 * math.log(100.0), abs=1e-4)
    assert LAW.travel(80.0) == pytest.approx(0.036 * math.log(100.0), abs=2e-3)
    assert SIZED_LAW.swing(0.1, 500.0) == pytest.approx(550.0)
    assert SIZED_LAW.slope(500.0, 75.0) == pytest.approx(0.5, rel=1e-3)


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

FIGURES = {"vsw_mv": 75.0, "tia_ns": 2.1, "latency_ns": 2.2, "window_delay_ns": 3.1, "k_per_s": 8.0e7,
           "slew_up_v_per_us": 4.9, "slew_down_v_per_us": 5.6, "dc_gain": 8000.0, "gate_rest_v": 0.12}


def test_loop_from_figures():
    text = "\n".join(f"{name} = {value}" for name, value in FIGURES.items())
    loop = loop_model.loop_from_figures(text)
    assert (loop.k_per_s, loop.slew_up_v_per_us, loop.slew_down_v_per_us) == (8.0e7, 4.9, 5.6)
    assert loop.gate_rest_v == 0.12
    assert loop.threshold == 37.5
    assert loop.contact_ns == LOOP.contact_ns


@pytest.mark.parametrize("name, value", [("k_per_s", None), ("k_per_s", "fast"), ("dc_gain", "-5"),
                                         ("tia_ns", "nan"), ("slew_up_v_per_us", "0")])
def test_loop_from_missing_or_garbled_figure(name, value):
    figures = dict(FIGURES)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ModelError):
        loop_model.loop_from_figures("\n".join(f"{key} = {number}" for key, number in figures.items()))


@pytest.mark.parametrize("field", [dict(contact_ns=-1.0), dict(threshold_mv=0.0), dict(gate_rest_v=1.8),
                                   dict(release_mv_per_us=math.inf)])
def test_loop_refuses_bad_fields(field):
    with pytest.raises(ModelError):
        loop_model.Loop(**field)


# LOOP

def test_free_running_loop_has_its_time_constant():
    """Timer expired throughout, fast TIA and detector, no preamp lag: the error decays with 1/(K S)."""
    loop = replace(LOOP, tia_ns=0.01, attack_ns=0.05, release_mv_per_us=1e6, preamp_ns=0.0, threshold_mv=1e4,
                   dc_gain=1e12)
    time_ns = np.arange(0.0, 60.0, 0.1)
    settled = LAW.settled_gate(100.0, 75.0)
    trace = loop_model.simulate(LAW, loop, time_ns, np.full_like(time_ns, 100.0), gate_v=settled - 0.004,
                                held_mv=75.0, dark=True)
    assert trace["sample"].all() and not trace["decision"].any()
    error = trace["held"] - 75.0
    early, late = np.searchsorted(time_ns, 10.0), np.searchsorted(time_ns, 40.0)
    tau = (time_ns[late] - time_ns[early]) / math.log(error[early] / error[late])
    assert tau == pytest.approx(1e9 / (loop.k_per_s * LAW.slope(100.0, 75.0)), rel=0.03)


def settled_record(law, loop, bits, current_ua=100.0):
    time_ns = np.arange(0.0, 50.0 + len(bits) * 12.5, 0.1)
    light = loop_model.light_wave(time_ns, bits, 50.0, current_ua)
    trace = loop_model.simulate(law, loop, time_ns, light, gate_v=law.settled_gate(current_ua, loop.vsw_mv),
                                held_mv=loop.vsw_mv)
    last = time_ns > time_ns[-1] - 1500.0
    lost = loop_model.lost_pulses(time_ns, trace["decision"], bits, 50.0, loop.latency_ns)
    return 1e3 * np.ptp(trace["gate"][last]), lost


def test_first_cut_limit_cycles_and_new_loop_holds():
    prbs = np.resize(prbs7(), 300)
    sparse = np.resize([1, 0, 0, 0, 0, 0, 0, 0], 300)
    first_cut = loop_model.first_cut(LOOP)
    assert settled_record(LAW, first_cut, prbs)[0] > 2.0
    assert settled_record(LAW, first_cut, sparse)[0] > 50.0
    ripple, lost = settled_record(LAW, LOOP, sparse)
    assert ripple < 1.0 and lost == 0
    # Over PRBS-7 the gate of the new loop still moves by about 4 mV, because each run length is
    # sampled with its own edge error. That is pattern ripple, not a cycle.
    ripple, lost = settled_record(LAW, LOOP, prbs)
    assert ripple < 5.0 and lost == 0


def test_step_overshoot():
    assert loop_model.step_case(LAW, LOOP, 100.0)["gate_overshoot_pct"] < 10.0
    assert loop_model.step_case(SIZED_LAW, LOOP, 100.0)["gate_overshoot_pct"] < 10.0
    assert loop_model.step_case(LAW, loop_model.first_cut(LOOP), 100.0)["gate_overshoot_pct"] > 20.0


def test_new_loop_acquires_from_maximum_gain():
    case = loop_model.prbs_case(SIZED_LAW, LOOP, 500.0, 12)
    assert case["lost_pulses"] == 0
    assert 0.3 < case["settle_us"] < 1.0


def test_contact_gating_holds_the_regulation():
    ungated = replace(LOOP, gate_by_contact=False, release_outside_window=True)
    gated = loop_model.prbs_case(SIZED_LAW, LOOP, 500.0, 10)
    loose = loop_model.prbs_case(SIZED_LAW, ungated, 500.0, 10)
    assert gated["settle_us"] < 1.0 and gated["lost_pulses"] == 0
    assert loose["settle_us"] > 2.0 and loose["lost_pulses"] > 10


def test_timer_raises_the_gain_after_dark():
    time_ns = np.arange(0.0, 1500.0, 0.1)
    trace = loop_model.simulate(SIZED_LAW, LOOP, time_ns, np.zeros_like(time_ns), gate_v=0.8, held_mv=75.0)
    assert trace["gate"][np.searchsorted(time_ns, 990.0)] == 0.8
    rest = np.nonzero(trace["gate"] <= LOOP.gate_rest_v)[0]
    travel_ns = (0.8 - LOOP.gate_rest_v) / LOOP.slew_up_v_per_us * 1e3
    assert len(rest) and time_ns[rest[0]] < LOOP.timer_us * 1e3 + travel_ns + 30.0


# FIGURES OF A RECORD

def test_settle_and_lost_pulses_on_known_records():
    pulses = [(0.0, 12.5, 100.0), (50.0, 62.5, 74.0), (100.0, 112.5, 85.0), (150.0, 162.5, 75.0)]
    assert loop_model.settle_us(pulses, 75.0) == pytest.approx(0.1125)
    assert loop_model.settle_us(pulses[3:], 75.0) == 0.0
    bits = np.array([1, 0, 0, 1, 1, 0, 0, 0, 1, 0])
    time_ns = np.arange(0.0, 200.0, 0.1)
    decision = ((time_ns > 5) & (time_ns < 15)) | ((time_ns > 110) & (time_ns < 120))
    assert loop_model.lost_pulses(time_ns, decision, bits, 0.0, 2.5) == 1
    with pytest.raises(ModelError):
        loop_model.settle_us([], 75.0)


# BLOCK RUNS OF THE MODEL BENCH

def test_first_order_time_constant_of_a_step():
    from taurx.agc_model_bench import first_order_ns
    time_ns = np.arange(0.0, 60.0, 0.01)
    for tau in (1.5, 3.0):
        depth = 80.0 * (1 - np.exp(-np.clip(time_ns - 20.0, 0, None) / tau))
        assert first_order_ns(time_ns, depth, 80.0, 20.0) == pytest.approx(tau, rel=0.01)
    with pytest.raises(ModelError):
        first_order_ns(time_ns, np.zeros_like(time_ns), 80.0, 20.0)


def test_integrator_lag_swings_the_depth_inside_long_runs():
    # 100 uA over runs of eight from the dark, on a law of S = 0.75 at Vsw (the loops bench's slope at
    # tt). With the preamp's 9 ns and the output mirror's 14 ns the depth at the centre of each '1'
    # swings widely; the integrator on 4.5 pF in place of 3.3 pF (rate and slew times 3.3/4.5) keeps it
    # under half of that, and without the lags it stays within a few mV.
    law = loop_model.exponential_law(16.0, 0.95, 0.1, range_mv=550.0)
    built = loop_model.Loop(gate_rest_v=0.6, k_per_s=1.2e8, preamp_ns=9, integrator_ns=14, run_delay_ns=2.5,
                 slew_up_v_per_us=4, slew_down_v_per_us=4)
    scale = 3.3 / 4.5
    larger = replace(built, k_per_s=built.k_per_s * scale, slew_up_v_per_us=4 * scale, slew_down_v_per_us=4 * scale)
    spread = {}
    for name, loop in (("built", built), ("larger", larger), ("no lag", replace(built, integrator_ns=0, preamp_ns=3))):
        low, high = loop_model.runs_case(law, loop, 100.0)["depth_mv"]
        spread[name] = high - low
    assert spread["built"] > 50
    assert spread["larger"] < spread["built"] / 2
    assert spread["no lag"] < 10


def test_rate_schedule_calms_long_runs_and_keeps_the_low_level_settling():
    # A law whose slope on the gate is 0.19 below its knee (10 uA settles there) and 0.94 above it
    # (100 and 500 uA). Taking half the integrator's output off the gate above the knee keeps the
    # depth inside runs of eight at 100 uA as narrow as a rate halved everywhere does, while PRBS-7 at
    # 10 uA settles as fast as with the full rate; the rate halved everywhere settles 10 uA later.
    law = loop_model.exponential_law(16.0, 0.6, 0.4, range_mv=550.0, knee_v=0.95, steep_slope_v=0.08)
    assert law.slope(10.0, 75.0) < 0.25 and law.slope(100.0, 75.0) > 0.9
    assert law.settled_gate(10.0, 75.0) < 0.95 < law.settled_gate(100.0, 75.0)
    built = loop_model.Loop(gate_rest_v=0.6, k_per_s=1.2e8, preamp_ns=9, integrator_ns=14, run_delay_ns=2.5,
                            slew_up_v_per_us=4, slew_down_v_per_us=4)
    scheduled = replace(built, wide_gate_v=0.95, wide_share=0.5)
    halved = replace(built, k_per_s=built.k_per_s / 2, slew_up_v_per_us=2, slew_down_v_per_us=2)

    def spread(loop):
        low, high = loop_model.runs_case(law, loop, 100.0)["depth_mv"]
        return high - low

    def settle_10u(loop):
        worst = 0.0
        for phase in (0, 4, 8, 12):
            case = loop_model.prbs_case(law, loop, 10.0, phase)
            gate, time_ns = case["trace"]["gate"], case["time_ns"]
            away = np.nonzero(np.abs(gate - np.mean(gate[time_ns > time_ns[-1] - 300])) > 0.02)[0]
            worst = max(worst, time_ns[away[-1]] if len(away) else 0.0)
        return worst

    assert spread(scheduled) < 0.6 * spread(built)
    assert spread(scheduled) < 1.2 * spread(halved)
    assert settle_10u(scheduled) == pytest.approx(settle_10u(built), abs=20.0)
    assert settle_10u(halved) > settle_10u(scheduled) + 100.0


def test_wide_share_must_be_a_share():
    with pytest.raises(ModelError):
        loop_model.Loop(wide_share=0.0)
    with pytest.raises(ModelError):
        loop_model.Loop(wide_share=1.5)


def test_runs_case_needs_a_counted_one():
    law = loop_model.exponential_law(16.0, 0.95, 0.1, range_mv=550.0)
    with pytest.raises(ModelError):
        loop_model.runs_case(law, loop_model.Loop(gate_rest_v=0.6), 100.0, length_us=1.0)
