import numpy as np
import pytest

from taurx import model
from taurx.model import ModelError

FAST = dict(swing_mv=80.0, f0_hz=3e9, q=0.5)


# PULSE-WIDTH DISTORTION

def test_fast_tia_keeps_the_light_widths():
    largest, smallest = model.pwd_ns(**FAST)
    assert abs(largest) < 0.03 and abs(smallest) < 0.03


def test_threshold_error_widens_by_the_edge_slope():
    # 8 mV on an 80 mV edge of 1.25 ns moves each crossing by 0.125 ns, so pulses grow by 0.25 ns
    largest, smallest = model.pwd_ns(threshold_error_mv=8.0, **FAST)
    assert largest == pytest.approx(0.25, abs=0.03)
    assert smallest == pytest.approx(0.25, abs=0.03)
    largest, _ = model.pwd_ns(threshold_error_mv=-8.0, **FAST)
    assert largest == pytest.approx(-0.25, abs=0.03)


def test_chain_skew_adds_to_every_pulse():
    largest, smallest = model.pwd_ns(chain_pwd_ns=0.4, **FAST)
    assert largest == pytest.approx(0.4, abs=0.03) and smallest == pytest.approx(0.4, abs=0.03)


def test_slow_tia_spreads_the_widths():
    largest, smallest = model.pwd_ns(swing_mv=80.0, f0_hz=30e6, q=0.7)
    assert largest - smallest > 0.5


def test_step_fit_recovers_f0_and_q():
    from scipy import signal
    time_ns = np.arange(0, 40, 0.02)
    w0 = 2 * np.pi * 150e6 * 1e-9
    _, step = signal.step(signal.lti([w0 ** 2], [1, w0 / 0.8, w0 ** 2]), T=time_ns)
    f0, q = model.second_order_fit(time_ns, 60.0 * step, 60.0)
    assert f0 == pytest.approx(150e6, rel=0.02) and q == pytest.approx(0.8, rel=0.02)


def test_decision_outside_the_swing_fails():
    with pytest.raises(ModelError):
        model.pwd_ns(threshold_error_mv=45.0, **FAST)


# SEARCHES

def test_sar_finds_the_last_code_that_is_not_too_high():
    assert model.sar(lambda code: code > 37, 8) == 37
    assert model.sar(lambda code: True, 8) == 0
    assert model.sar(lambda code: False, 7) == 127


IDEAL = dict(swing_mv=80.0, chain_weights=model.binary_weights(0.5, 8),
             agc_weights=model.binary_weights(1.0, 7))


def test_residuals_are_centred():
    # offsets on a grid much finer than either LSB, over whole LSBs of both searches
    errors = [model.threshold_error_mv(chain_offset_mv=chain, agc_offset_mv=agc, **IDEAL)
              for chain in np.arange(28.0, 32.0, 0.01) for agc in (60.13, 60.38, 60.63, 60.88)]
    assert abs(np.mean(errors)) < 0.02
    assert np.max(np.abs(errors)) <= 0.25 + 0.25 + 1e-9


def test_comparator_offsets_move_the_threshold_with_their_signs():
    base = dict(chain_offset_mv=30.1, agc_offset_mv=60.5, **IDEAL)
    reference = model.threshold_error_mv(**base)
    assert model.threshold_error_mv(sa1_mv=0.1, **base) - reference == pytest.approx(-0.1, abs=0.13)
    assert model.threshold_error_mv(converter_mv=0.2, **base) - reference == pytest.approx(-0.2, abs=1e-9)
    assert model.threshold_error_mv(unseen_swing_mv=2.0, **base) - reference == pytest.approx(1.0, abs=1e-9)


def test_bit6_half_weight_moves_the_step_to_null_plus_k():
    weights = model.binary_weights(0.5, 8, scale={6: 0.5})
    for offset in (28.0, 30.0, 32.0, 34.0):
        error = model.threshold_error_mv(80.0, weights, offset, model.binary_weights(1.0, 7), 60.5)
        assert error < -10.0


def test_yield_share():
    assert model.yield_share([0.2, -0.9, 1.5, -2.0]) == 0.5
    with pytest.raises(ModelError):
        model.yield_share([])
    with pytest.raises(ModelError):
        model.yield_share([0.1, float("nan")])


# BLOCK FIGURES

def test_read_figures():
    text = "swing_mv = 61.2\nnoise\nf0_hz = 1.5e8\n"
    assert model.read_figures(text, ["swing_mv", "f0_hz"]) == {"swing_mv": 61.2, "f0_hz": 1.5e8}


@pytest.mark.parametrize("text", ["swing_mv = 61.2\n", "swing_mv = 61.2\nf0_hz = nan\n",
                                  "swing_mv = 61.2\nf0_hz = fast\n", "swing_mv = 1\nswing_mv = 2\nf0_hz = 1\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ModelError):
        model.read_figures(text, ["swing_mv", "f0_hz"])


# RECORDS

def test_prbs15_has_its_period_and_balance():
    from taurx.records import prbs15
    bits = prbs15()
    assert len(bits) == 32767 and bits.sum() == 16384
    assert not np.array_equal(bits[:15], bits[1:16])


def test_records_fail_on_a_missing_run(tmp_path):
    from taurx import records
    with pytest.raises(ModelError):
        records.block_figures(tmp_path, "tt")
