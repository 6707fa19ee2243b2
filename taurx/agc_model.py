"""Behavioural model of the AGC loop: gain law, decision window, detectors, integrator and timer."""

import math
import re
from dataclasses import dataclass, replace

import numpy as np

from taurx.light import BIT_NS, EDGE_NS, prbs7
from taurx.model import NUMBER, ModelError, read_figures

STEP_NS = 0.1
SETTLE_TOLERANCE = 0.05
PHASES = 16


# GAIN LAW

@dataclass(frozen=True)
class GainLaw:
    """DC swing of the true TIA against the gate at a few light levels, from the TIA's DC runs.

    Between levels the transimpedance is interpolated in log current, and at every level the swing
    is interpolated in log swing against the gate, so an exponential law is followed exactly.
    """
    levels_ua: tuple
    gate_v: tuple
    swing_mv: tuple              # one row a level, one column a gate

    def __post_init__(self):
        levels, gate, swing = self.arrays()
        if swing.shape != (len(levels), len(gate)) or len(levels) < 1 or len(gate) < 2:
            raise ModelError("the gain law needs a swing for every level and gate")
        if not (np.all(np.diff(levels) > 0) and np.all(np.diff(gate) > 0)):
            raise ModelError("levels and gates must rise")
        if not np.all(np.isfinite(swing)) or not np.all(swing > 0):
            raise ModelError("every swing of the gain law must be positive and finite")
        if np.any(np.diff(swing, axis=1) > 0):
            raise ModelError("the swing must not rise with the gate")

    def arrays(self):
        return np.asarray(self.levels_ua, float), np.asarray(self.gate_v, float), np.asarray(self.swing_mv, float)

    def log_rt(self, gate):
        """ln of swing over current (kOhm) at each level, at this gate."""
        levels, gates, swing = self.arrays()
        return np.array([np.interp(gate, gates, np.log(row / level)) for row, level in zip(swing, levels)])

    def swing(self, gate, current_ua):
        """DC swing in mV at a gate and a light current."""
        if current_ua <= 0:
            return 0.0
        levels, _, _ = self.arrays()
        log_rt = self.log_rt(gate)
        if len(levels) == 1:
            return current_ua * math.exp(log_rt[0])
        at = np.clip(math.log(current_ua), math.log(levels[0]), math.log(levels[-1]))
        return current_ua * math.exp(np.interp(at, np.log(levels), log_rt))

    def settled_gate(self, current_ua, vsw_mv):
        """Gate at which the DC swing equals vsw, by bisection over the swept gate range."""
        _, gates, _ = self.arrays()
        low, high = gates[0], gates[-1]
        if not self.swing(low, current_ua) >= vsw_mv >= self.swing(high, current_ua):
            raise ModelError(f"{current_ua:g} uA does not settle at {vsw_mv:g} mV inside the gate sweep")
        for _ in range(60):
            middle = (low + high) / 2
            if self.swing(middle, current_ua) > vsw_mv:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def slope(self, current_ua, vsw_mv, delta_v=1e-3):
        """S = -d(swing)/d(gate) at the settled gate, in mV/mV."""
        gate = self.settled_gate(current_ua, vsw_mv)
        return (self.swing(gate - delta_v, current_ua) - self.swing(gate + delta_v, current_ua)) / (2e3 * delta_v)

    def maximum_gain_gate(self, current_ua, share=0.02):
        """Highest gate at which the swing is still within share of its value at the bottom of the sweep."""
        _, gates, _ = self.arrays()
        top = self.swing(gates[0], current_ua)
        fine = np.linspace(gates[0], gates[-1], 2001)
        inside = [gate for gate in fine if self.swing(gate, current_ua) >= (1 - share) * top]
        return inside[-1]

    def travel(self, vsw_mv):
        """Gate from maximum gain at the lowest level to the settled gate at the highest, in V."""
        levels, _, _ = self.arrays()
        return self.settled_gate(levels[-1], vsw_mv) - self.maximum_gain_gate(levels[0])


def exponential_law(rt_max_kohm, gate_on_v, slope_v, levels_ua=(10.0, 100.0, 500.0), gate_v=None, range_mv=None,
                    knee_v=math.inf, steep_slope_v=math.inf):
    """Transimpedance Rt_max up to gate_on, then falling by e every slope_v of gate, and by e every
    steep_slope_v above knee_v, where the TIA's wide device and load shunt start; swing cut at range_mv."""
    gates = np.linspace(0.0, 1.8, 181) if gate_v is None else np.asarray(gate_v, float)
    above_on = np.maximum(np.minimum(gates, knee_v) - gate_on_v, 0.0)
    rt = rt_max_kohm * np.exp(-above_on / slope_v - np.maximum(gates - knee_v, 0.0) / steep_slope_v)
    top = math.inf if range_mv is None else range_mv
    return GainLaw(tuple(levels_ua), tuple(gates), tuple(tuple(np.minimum(level * rt, top)) for level in levels_ua))


# LOOP PARAMETERS

@dataclass(frozen=True)
class Loop:
    vsw_mv: float = 75.0
    threshold_mv: float = None              # decision level, vsw/2 when not given
    tia_ns: float = 2.5                     # TIA output time constant
    latency_ns: float = 2.0                 # threshold crossing to the decision
    window_delay_ns: float = 3.0            # decision to the window's opening
    attack_ns: float = 0.5                  # hold following deeper depths
    release_mv_per_us: float = 3000.0       # hold following shallower depths
    contact_mv: float = 1.0
    contact_ns: float = 2.0                 # contact comparator to the sample switch
    preamp_ns: float = 3.0
    k_per_s: float = 8.7e7                  # gate rate per volt of swing error
    slew_up_v_per_us: float = 5.3           # toward higher gain, gate down
    slew_down_v_per_us: float = 5.3         # toward lower gain, gate up
    dc_gain: float = 5000.0
    gate_rest_v: float = 0.1                # the dark clamp
    gate_top_v: float = 1.8
    timer_us: float = 1.0
    integrator_ns: float = 0.0              # lag of the integrator's output current, its output mirror
    run_delay_ns: float = 0.0               # sample to the integrator's start
    wide_gate_v: float = math.inf           # gate above which the rate schedule takes half b off
    wide_share: float = 1.0                 # share of rate and slew left above wide_gate_v
    gate_by_contact: bool = True
    release_outside_window: bool = False
    free_running: bool = False              # first cut: no window, no sampling, droop always on
    droop_mv_per_us: float = 0.0

    def __post_init__(self):
        for name in ("vsw_mv", "tia_ns", "attack_ns", "release_mv_per_us", "k_per_s", "slew_up_v_per_us",
                     "slew_down_v_per_us", "dc_gain", "timer_us"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, not {value}")
        for name in ("latency_ns", "window_delay_ns", "contact_mv", "contact_ns", "preamp_ns", "droop_mv_per_us",
                     "integrator_ns", "run_delay_ns"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be finite and not negative, not {value}")
        if not 0 < self.wide_share <= 1:
            raise ModelError(f"wide_share must lie in (0, 1], not {self.wide_share}")
        if self.threshold_mv is not None and not (math.isfinite(self.threshold_mv) and self.threshold_mv > 0):
            raise ModelError(f"threshold_mv must be positive and finite, not {self.threshold_mv}")
        if not self.gate_rest_v < self.gate_top_v:
            raise ModelError("the gate's rest must lie below its top")

    @property
    def threshold(self):
        return self.vsw_mv / 2 if self.threshold_mv is None else self.threshold_mv


# LIGHT

def runs(bits):
    """(first bit, length) of every run of '1's."""
    padded = np.concatenate([[0], np.asarray(bits), [0]])
    starts = np.nonzero(np.diff(padded) == 1)[0]
    ends = np.nonzero(np.diff(padded) == -1)[0]
    return list(zip(starts, ends - starts))


def light_wave(time_ns, bits, start_ns, amplitude, bit_ns=BIT_NS, edge_ns=EDGE_NS):
    """Light in uA: amplitude (one value a bit, or one for all) for a '1', linear edges on the boundaries."""
    level = np.zeros_like(time_ns)
    gains = np.broadcast_to(np.asarray(amplitude, float), (len(bits),))
    for first, length in runs(bits):
        on, off = start_ns + first * bit_ns, start_ns + (first + length) * bit_ns
        ramp_up = np.clip((time_ns - on + edge_ns / 2) / edge_ns, 0, 1)
        ramp_down = np.clip((off + edge_ns / 2 - time_ns) / edge_ns, 0, 1)
        share = np.minimum(ramp_up, ramp_down)
        # the run's amplitude is the one of its first bit
        level = np.maximum(level, share * gains[first])
    return level


# LOOP

def simulate(law, loop, time_ns, light_ua, gate_v=None, held_mv=0.0, dark=None):
    """Depth, decision, window, hold, contact, sample, preamp output and gate at each step.

    Without gate_v the loop starts from the dark at its rest gate. A dark start also starts with the
    timer expired, a start from a given gate with the timer just cleared, unless dark says otherwise.
    """
    steps = len(time_ns)
    dt = time_ns[1] - time_ns[0]
    trace = {name: np.zeros(steps) for name in ("depth", "held", "preamp", "gate")}
    trace.update({name: np.zeros(steps, bool) for name in ("decision", "window", "contact", "sample")})
    crossed = np.zeros(steps, bool)
    contact = trace["contact"]
    lag = int(round(loop.latency_ns / dt))
    delay = int(round(loop.window_delay_ns / dt))
    contact_lag = int(round(loop.contact_ns / dt))
    timer = int(round(loop.timer_us * 1e3 / dt))

    tia = 1 - math.exp(-dt / loop.tia_ns)
    attack = 1 - math.exp(-dt / loop.attack_ns)
    preamp = 1 - math.exp(-dt / loop.preamp_ns) if loop.preamp_ns > 0 else 1.0
    release = loop.release_mv_per_us * dt * 1e-3
    droop = loop.droop_mv_per_us * dt * 1e-3
    up, down = loop.slew_up_v_per_us * dt * 1e-3, loop.slew_down_v_per_us * dt * 1e-3
    reference = (loop.gate_rest_v + loop.gate_top_v) / 2

    mirror = 1 - math.exp(-dt / loop.integrator_ns) if loop.integrator_ns > 0 else 1.0
    run_delay = int(round(loop.run_delay_ns / dt))

    g = loop.gate_rest_v if gate_v is None else gate_v
    dark = gate_v is None if dark is None else dark
    d, h = 0.0, held_mv
    sampled = output = held_mv
    last_edge = -10 ** 9 if dark else 0
    high_for = 0
    sample_for = 0
    rate = 0.0
    for n in range(steps):
        # TIA AND DECISION
        d += (law.swing(g, light_ua[n]) - d) * tia
        crossed[n] = d > loop.threshold
        decided = crossed[n - lag] if n >= lag else False
        high_for = high_for + 1 if decided else 0
        if high_for == 1:
            last_edge = n
        window = high_for > delay
        expired = n - last_edge > timer

        # TRUE MINIMUM DETECTOR
        if d > h:
            h += (d - h) * attack
        elif loop.free_running:
            h = max(h - droop, d)
        elif window or expired or loop.release_outside_window:
            h = max(h - release, d)
        contact[n] = d > h - loop.contact_mv
        touching = contact[n - contact_lag] if n >= contact_lag else False

        # SAMPLE AND PREAMP
        if loop.free_running:
            sample = True
        else:
            sample = (window and (touching or not loop.gate_by_contact)) or expired
        if sample:
            sampled = h
        output += (sampled - output) * preamp

        # INTEGRATOR
        # The output current follows the error through the mirror's lag at all times, and reaches
        # the gate from run_delay after the sample starts until it ends; above wide_gate_v only its
        # wide_share does (in the channel half a of each output, 0.5).
        sample_for = sample_for + 1 if sample else 0
        error = (output - loop.vsw_mv) * 1e-3 - (g - reference) / loop.dc_gain
        rate += (min(max(loop.k_per_s * error * dt * 1e-9, -up), down) - rate) * mirror
        if sample_for > run_delay:
            share = loop.wide_share if g > loop.wide_gate_v else 1.0
            g = min(max(g + share * rate, loop.gate_rest_v), loop.gate_top_v)

        trace["depth"][n], trace["held"][n], trace["preamp"][n], trace["gate"][n] = d, h, output, g
        trace["decision"][n], trace["window"][n], trace["sample"][n] = decided, window, sample
    return trace


# FIGURES

def pulse_depths(time_ns, depth, bits, start_ns, bit_ns=BIT_NS):
    """(start, end, deepest) of every light run, the end taken 3 ns late as the channel bench does."""
    result = []
    for first, length in runs(bits):
        on, off = start_ns + first * bit_ns, start_ns + (first + length) * bit_ns
        inside = (time_ns >= on) & (time_ns <= off + 3)
        result.append((on, off, float(np.max(depth[inside]))))
    return result


def settle_us(pulses, vsw_mv, tolerance=SETTLE_TOLERANCE):
    """First light pulse to the end of the last one whose depth is outside tolerance of vsw."""
    if not pulses:
        raise ModelError("no pulses to judge settling")
    outside = [pulse for pulse in pulses if abs(pulse[2] - vsw_mv) > tolerance * vsw_mv]
    return 0.0 if not outside else (outside[-1][1] - pulses[0][0]) * 1e-3


def lost_pulses(time_ns, decision, bits, start_ns, latency_ns, bit_ns=BIT_NS):
    """Light runs with no decided '1' between their start and their end plus twice the latency."""
    lost = 0
    for first, length in runs(bits):
        on, off = start_ns + first * bit_ns, start_ns + (first + length) * bit_ns
        inside = (time_ns >= on) & (time_ns <= off + 2 * latency_ns + 5)
        lost += not np.any(decision[inside])
    return lost


def prbs_case(law, loop, current_ua, phase, length_us=2.5, start_ns=50.0):
    """Settling, lost pulses and the depths of the last microsecond's pulses, from maximum gain over PRBS-7
    rotated by phase sixteenths."""
    pattern = np.roll(prbs7(), -int(round(phase * 127 / PHASES)))
    bit_count = int(math.ceil((length_us * 1e3 - start_ns) / BIT_NS))
    bits = np.resize(pattern, bit_count)
    time_ns = np.arange(0.0, start_ns + bit_count * BIT_NS + 20, STEP_NS)
    light = light_wave(time_ns, bits, start_ns, current_ua)
    trace = simulate(law, loop, time_ns, light)
    pulses = pulse_depths(time_ns, trace["depth"], bits, start_ns)
    late = [depth for on, _, depth in pulses if on >= start_ns + bit_count * BIT_NS - 1000]
    return {"settle_us": settle_us(pulses, loop.vsw_mv),
            "lost_pulses": lost_pulses(time_ns, trace["decision"], bits, start_ns, loop.latency_ns),
            "late_depth_mv": (min(late), max(late)), "trace": trace, "time_ns": time_ns}


def step_case(law, loop, current_ua):
    """Gate overshoot after -20% and +20% amplitude steps, as the loops bench: 8 on, 8 off, 200 ns periods.

    The loop starts at the gate settled for the light, the step down comes at 2.2 us and the step
    back at 3.8 us, and the gate is averaged over each period.
    """
    period_ns, start_ns = 200.0, 200.0
    bits = np.resize(np.r_[np.ones(8, int), np.zeros(8, int)], int(5200 / BIT_NS))
    time_ns = np.arange(0.0, 5400.0, STEP_NS)
    boundaries = start_ns + np.arange(len(bits)) * BIT_NS
    amplitude = current_ua * np.where((boundaries >= 2200) & (boundaries < 3800), 0.8, 1.0)
    light = light_wave(time_ns, bits, start_ns, amplitude)
    trace = simulate(law, loop, time_ns, light, gate_v=law.settled_gate(current_ua, loop.vsw_mv), held_mv=loop.vsw_mv)

    def average(start, stop):
        inside = (time_ns >= start) & (time_ns < stop)
        return float(np.mean(trace["gate"][inside]))

    before, lower, end = average(1800, 2200), average(3400, 3800), average(5000, 5400)
    if abs(lower - before) < 1e-6 or abs(end - lower) < 1e-6:
        raise ModelError(f"the gate did not move with the steps at {current_ua:g} uA")
    excursion = 0.0
    for k in range(8):
        down = average(2200 + k * period_ns, 2400 + k * period_ns)
        up = average(3800 + k * period_ns, 4000 + k * period_ns)
        excursion = max(excursion, (down - lower) / (lower - before), (up - end) / (end - lower))
    return {"gate_overshoot_pct": 100 * excursion, "trace": trace, "time_ns": time_ns}


def runs_case(law, loop, current_ua, run_bits=8, length_us=3.2, start_ns=200.0, count_after_ns=1000.0):
    """Bit errors counted from count_after_ns after the first light, and the depth at the centre of every
    counted '1', from the dark over runs of run_bits '1's and as many '0's, as the loops bench lights them."""
    bits = np.resize(np.r_[np.ones(run_bits, int), np.zeros(run_bits, int)], int((length_us * 1e3 - start_ns) / BIT_NS))
    time_ns = np.arange(0.0, start_ns + len(bits) * BIT_NS + 20, STEP_NS)
    trace = simulate(law, loop, time_ns, light_wave(time_ns, bits, start_ns, current_ua))
    errors, depths = 0, []
    for index, bit in enumerate(bits):
        centre = start_ns + (index + 0.5) * BIT_NS
        if centre < start_ns + count_after_ns:
            continue
        step = int(round((centre + loop.latency_ns + 3) / STEP_NS))
        if step >= len(time_ns):
            break
        errors += int(trace["decision"][step] != bool(bit))
        if bit:
            depths.append(float(trace["depth"][int(round(centre / STEP_NS))]))
    if not depths:
        raise ModelError("no '1' inside the count")
    return {"errors": errors, "depth_mv": (min(depths), max(depths)), "trace": trace, "time_ns": time_ns}


def figures(law, loop, levels_ua=(10.0, 100.0, 500.0), phases=PHASES):
    """Worst settle_us, lost_pulses and late pulse depths over the phases and levels, worst
    gate_overshoot_pct over the levels."""
    settle, lost, overshoot, late = [], 0, [], []
    for current in levels_ua:
        for phase in range(phases):
            case = prbs_case(law, loop, current, phase)
            settle.append(case["settle_us"])
            lost += case["lost_pulses"]
            late.extend(case["late_depth_mv"])
        overshoot.append(step_case(law, loop, current)["gate_overshoot_pct"])
    return {"settle_us": max(settle), "gate_overshoot_pct": max(overshoot), "lost_pulses": lost,
            "late_depth_low_mv": min(late), "late_depth_high_mv": max(late)}


def first_cut(loop):
    """The first cut's loop: a free-running detector with 20 mV/us of droop and about 70 uS into 3 pF."""
    return replace(loop, free_running=True, droop_mv_per_us=20.0, k_per_s=70e-6 / 3e-12, slew_up_v_per_us=2.0,
                   slew_down_v_per_us=2.0, preamp_ns=0.0)


# PARAMETERS FROM BLOCK RUNS

BLOCK_FIGURES = {
    "vsw_mv": "vsw_mv",
    "tia_ns": "tia_ns",
    "latency_ns": "latency_ns",
    "window_delay_ns": "window_delay_ns",
    "k_per_s": "k_per_s",
    "slew_up_v_per_us": "slew_up_v_per_us",
    "slew_down_v_per_us": "slew_down_v_per_us",
    "dc_gain": "dc_gain",
    "gate_rest_v": "gate_rest_v",
}


def loop_from_figures(text, base=Loop()):
    """The loop with every figure of BLOCK_FIGURES taken from 'name = number' lines of block runs."""
    found = read_figures(text, list(BLOCK_FIGURES))
    return replace(base, **{field: found[name] for name, field in BLOCK_FIGURES.items()})


def gain_law_from_sweep(text, levels_ua):
    """Gain law from 'law = level_ua gate_v swing_mv' lines; every level needs the same gates."""
    points = {}
    for line in text.splitlines():
        if not re.match(r"\s*law\s*=", line):
            continue
        fields = line.split("=", 1)[1].split()
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ModelError(f"garbled gain-law line: {line.strip()}")
        level, gate, swing = (float(field) for field in fields)
        points.setdefault(level, {})[round(gate, 6)] = swing
    if sorted(points) != sorted(float(level) for level in levels_ua):
        raise ModelError(f"the gain law has levels {sorted(points)}, not {list(levels_ua)}")
    gates = sorted(points[float(levels_ua[0])])
    if any(sorted(points[float(level)]) != gates for level in levels_ua):
        raise ModelError("the levels of the gain law were swept over different gates")
    # The swing may flatten at the top of the gate sweep; a law that rises again is cut there.
    swing = [np.minimum.accumulate([points[float(level)][gate] for gate in gates]) for level in levels_ua]
    return GainLaw(tuple(float(level) for level in levels_ua), tuple(gates), tuple(tuple(row) for row in swing))


# SIZING RUNS

def main(argv=None):
    """Worst figures of the loop on an exponential gain law, with Loop fields set as name=value."""
    import argparse

    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--rt-kohm", type=float, default=16.0)
    parser.add_argument("--onset-v", type=float, default=0.1)
    parser.add_argument("--efold-v", type=float, default=0.15, help="gate for a factor e of transimpedance")
    parser.add_argument("--range-mv", type=float, default=550.0, help="largest swing of the TIA")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("settings", nargs="*", help="Loop field=value")
    arguments = parser.parse_args(argv)
    settings = {}
    for item in arguments.settings:
        name, _, value = item.partition("=")
        if name not in Loop.__dataclass_fields__ or not value:
            parser.error(f"not a loop field=value: {item}")
        if isinstance(getattr(Loop(), name), bool):
            settings[name] = value.lower() in ("1", "true", "yes")
        else:
            settings[name] = float(value)
    law = exponential_law(arguments.rt_kohm, arguments.onset_v, arguments.efold_v, range_mv=arguments.range_mv)
    loop = replace(Loop(), **settings)
    for name, value in figures(law, loop, phases=arguments.phases).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
