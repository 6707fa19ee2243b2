"""Error model of the channel: pulse-width distortion at 10 uA and the threshold after calibration."""

import math
import re

import numpy as np
from scipy import signal

from taurx import measure
from taurx.light import BIT_NS, EDGE_NS, prbs7

THRESHOLD_CODE = 80
CHAIN_BITS = 8
AGC_BITS = 7
LIMIT_MV = 1.0


class ModelError(ValueError):
    """An input that the model cannot use."""


# FIGURES FROM BLOCK RUNS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, names):
    """Values of 'name = number' lines; each name must appear exactly once, finite."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, value):
            raise ModelError(f"{name} = {value} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise ModelError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"missing figure {', '.join(missing)}")
    return found


# LIGHT AND TIA

def light(time_ns, bits, bit_ns=BIT_NS, edge_ns=EDGE_NS):
    """NRZ level 0 or 1 with linear edges centred on the bit boundaries."""
    sequence = np.concatenate([[0], np.asarray(bits), [0]])
    changes = np.nonzero(np.diff(sequence))[0]
    boundaries = changes * bit_ns
    times = np.ravel(np.column_stack([boundaries - edge_ns / 2, boundaries + edge_ns / 2]))
    levels = np.ravel(np.column_stack([sequence[changes], sequence[changes + 1]]))
    return np.interp(time_ns, np.concatenate([[-edge_ns], times]), np.concatenate([[0], levels]))


def tia_depth(time_ns, level, swing_mv, f0_hz, q):
    """Depth of the TIA output below its dark level: the light through w0^2 / (s^2 + s w0/Q + w0^2)."""
    if not (swing_mv > 0 and f0_hz > 0 and q > 0):
        raise ModelError("swing, f0 and Q must be positive")
    w0 = 2 * math.pi * f0_hz * 1e-9
    system = signal.lti([w0 ** 2], [1.0, w0 / q, w0 ** 2])
    _, depth, _ = signal.lsim(system, swing_mv * level, time_ns)
    return depth


# PULSE-WIDTH DISTORTION

def pwd_ns(swing_mv, f0_hz, q, threshold_error_mv=0.0, chain_pwd_ns=0.0, periods=2, bits=None,
           step_ns=0.01):
    """Largest and smallest output pulse width less light pulse width over the last pattern period.

    The decision sits at half the swing less the threshold error (crossing less midpoint, tia_out
    minus dum_out, so a positive error widens the pulses), and the limiter and converter add
    chain_pwd_ns to every pulse.
    """
    pattern = prbs7() if bits is None else np.asarray(bits)
    sequence = np.tile(pattern, periods)
    time_ns = np.arange(0.0, (len(sequence) + 4) * BIT_NS, step_ns)
    level = light(time_ns, sequence)
    depth = tia_depth(time_ns, level, swing_mv, f0_hz, q)
    decision = swing_mv / 2 - threshold_error_mv
    if not 0 < decision < swing_mv:
        raise ModelError(f"decision level {decision:.3g} mV lies outside the swing")
    last = (periods - 1) * len(pattern) * BIT_NS
    sent = measure.pulses(time_ns, level, 0.5)
    got = measure.pulses(time_ns, depth, decision)
    counted = [pulse for pulse in sent if pulse.start >= last]
    try:
        delay = measure.latency(counted, got)
        distortion = measure.width_distortion(sent, got, delay, (last, time_ns[-1]), bit=BIT_NS) + chain_pwd_ns
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return float(max(distortion)), float(min(distortion))


def second_order_fit(time_ns, step, swing_mv):
    """f0 (Hz) and Q of w0^2 / (s^2 + s w0/Q + w0^2) fitted to a step response of the given final level."""
    from scipy.optimize import least_squares

    if len(time_ns) < 10 or not swing_mv > 0:
        raise ModelError("a step record of ten points or more and a positive swing are needed")

    grid = np.linspace(0.0, time_ns[-1] - time_ns[0], 4 * len(time_ns))

    def residual(parameters):
        f0_hz, q, delay = parameters
        w0 = 2 * math.pi * f0_hz * 1e-9
        _, response = signal.step(signal.lti([w0 ** 2], [1.0, w0 / q, w0 ** 2]), T=grid)
        model = np.interp(time_ns - time_ns[0] - delay, grid, response, left=0.0)
        return (model * swing_mv - step) / swing_mv

    guess = (1.0e8, 0.6, 0.0)
    fit = least_squares(residual, guess, bounds=([1e6, 0.2, -2.0], [2e9, 3.0, 5.0]))
    if not fit.success:
        raise ModelError(f"the second-order fit failed: {fit.message}")
    return float(fit.x[0]), float(fit.x[1])


# THRESHOLD AFTER CALIBRATION

def code_bits(code, bits):
    return [(code >> index) & 1 for index in range(bits)]


def dac_value(code, weights):
    """Output of a binary DAC whose bit i adds weights[i]."""
    return float(sum(weight for weight, bit in zip(weights, code_bits(code, len(weights))) if bit))


def sar(too_high, bits):
    """MSB-first search that keeps each trial bit unless too_high(trial code) says otherwise."""
    code = 0
    for index in reversed(range(bits)):
        trial = code | 1 << index
        if not too_high(trial):
            code = trial
    return code


def binary_weights(lsb, bits, scale=None):
    """Bit weights of an ideal binary DAC, with bit: factor entries of scale applied."""
    weights = [lsb * 2 ** index for index in range(bits)]
    for index, factor in (scale or {}).items():
        weights[index] *= factor
    return weights


def threshold_error_mv(swing_mv, chain_weights, chain_offset_mv, agc_weights, agc_offset_mv,
                       chain_half_mv=None, agc_half_mv=None, sa1_mv=0.0, sa2_mv=0.0, converter_mv=0.0,
                       unseen_swing_mv=0.0, code_step=THRESHOLD_CODE):
    """Decision level less the midpoint of the regulated swing, all at the TIA output.

    The chain search nulls the chain's offset with the DAC while cal adds half an LSB, SA1 reading
    the sign; the FSM then adds code_step, which moves the decision by the DAC's own step. The AGC
    search nulls the offset of the AGC path in the same way, and what it leaves moves the regulated
    swing. Comparator offsets are referred to the TIA output, the converter's as lim_n less lim_p.
    """
    chain_half = chain_weights[0] / 2 if chain_half_mv is None else chain_half_mv
    agc_half = agc_weights[0] / 2 if agc_half_mv is None else agc_half_mv

    def chain_high(code):
        return dac_value(code, chain_weights) - chain_offset_mv - chain_half - sa1_mv > 0

    def agc_high(code):
        return dac_value(code, agc_weights) - agc_offset_mv - agc_half - sa2_mv > 0

    found = sar(chain_high, len(chain_weights))
    final = min(found + code_step, 2 ** len(chain_weights) - 1)
    decision = chain_offset_mv - dac_value(final, chain_weights) - converter_mv
    agc_code = sar(agc_high, len(agc_weights))
    swing = swing_mv + dac_value(agc_code, agc_weights) - agc_offset_mv + unseen_swing_mv
    return decision + swing / 2


def yield_share(errors_mv, limit_mv=LIMIT_MV):
    errors = np.asarray(errors_mv, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no errors, or an error that is not finite")
    return float(np.mean(np.abs(errors) <= limit_mv))
