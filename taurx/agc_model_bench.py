"""AGC loop model fed by block runs at the corner: settling, gate overshoot and lost pulses."""

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from taurx import agc_model, measure, model
from taurx.model import ModelError
from taurx.model_bench import CHAIN_CODE, chain_skew, deck, run, settle, tia_step
from taurx.yield_bench import header_files

LEVELS_UA = (10.0, 100.0, 500.0)

# block bench, its figures and the loop parameter each one sets
BLOCK_RUNS = {
    "benches/integrator.sp": {"k_per_s": "k_per_s", "slew_up_v_per_us": "slew_up_v_per_us",
                              "slew_down_v_per_us": "slew_down_v_per_us", "dc_gain": "dc_gain"},
    "benches/agc_model_window.sp": {"window_delay_ns": "window_delay_ns", "gate_rest_v": "gate_rest_v"},
}


# BLOCK RUNS

def gain_law(folder, header, netlist):
    log = run("agc_model_law", deck("benches/agc_model_law.sp", header, netlist), folder)
    return agc_model.gain_law_from_sweep(log, LEVELS_UA)


def block_figures(folder, header, netlist):
    """Loop parameters from the integrator's and the window's own benches."""
    found = {}
    for bench, names in BLOCK_RUNS.items():
        log = run(Path(bench).stem, deck(bench, header, netlist), folder)
        values = model.read_figures(log, list(names))
        found.update({field: values[name] for name, field in names.items()})
    return found


def first_order_ns(time_ns, depth_mv, height_mv, step_at_ns):
    """Time constant of the first-order step with the same 10 to 90% rise."""
    after = time_ns >= step_at_ns
    rising = measure.crossings(time_ns[after], depth_mv[after] - depth_mv[after][0], 0.1 * height_mv, +1)
    top = measure.crossings(time_ns[after], depth_mv[after] - depth_mv[after][0], 0.9 * height_mv, +1)
    if not len(rising) or not len(top) or not top[0] > rising[0]:
        raise ModelError("the TIA step has no 10 to 90% rise")
    return (top[0] - rising[0]) / np.log(9.0)


def tia_time_constant(folder, header, netlist, vg):
    tia_step(folder, header, netlist, vg)
    record = measure.read_wrdata(Path(folder) / "model_step.txt", ["time", "depth"])
    time_ns, depth_mv = record["time"] * 1e9, record["depth"] * 1e3
    before = depth_mv[time_ns < 20.0]
    height = float(np.mean(depth_mv[time_ns > time_ns[-1] - 5]) - np.mean(before))
    return first_order_ns(time_ns, depth_mv, height, 20.0)


def chain_latency(folder, header, netlist, swing_mv, dum_level, vdd):
    chain_skew(folder, header, netlist, swing_mv, dum_level, vdd, CHAIN_CODE)
    record = measure.read_wrdata(Path(folder) / "model_chain.txt", ["time", "v(pattern)", "v(out)"])
    log = (Path(folder) / "model_chain.log").read_text()
    flip_mv = model.read_figures(log, ["flip_mv"])["flip_mv"]
    sent = measure.pulses(record["time"] * 1e9, record["v(pattern)"] * 1e3, flip_mv)
    got = measure.pulses(record["time"] * 1e9, record["v(out)"], vdd / 2)
    return measure.latency(sent, got)


# MAIN

def loop_at_corner(folder, header, netlist, vdd):
    law = gain_law(folder, header, netlist)
    settled = settle(folder, header, netlist)
    vsw = settled["swing_mv"]
    figures = block_figures(folder, header, netlist)
    figures.update(vsw_mv=vsw, gate_top_v=vdd,
                   tia_ns=tia_time_constant(folder, header, netlist, settled["vg_v"]),
                   latency_ns=chain_latency(folder, header, netlist, vsw, settled["dum_out_v"], vdd))
    return law, replace(agc_model.Loop(), **figures)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = header_files(folder)
        law, loop = loop_at_corner(folder, header, netlist, vdd)
        slopes = {level: law.slope(level, loop.vsw_mv) for level in LEVELS_UA}
        result = agc_model.figures(law, loop)
    except (KeyError, ValueError, OSError) as error:
        print(f"agc_model: {error}", file=sys.stderr)
        return 1
    for level, slope in slopes.items():
        print(f"s_{level:g}u = {slope:.6g}")
    print(f"s_ratio = {max(slopes.values()) / min(slopes.values()):.6g}")
    print(f"travel_v = {law.travel(loop.vsw_mv):.6g}")
    for name in ("vsw_mv", "tia_ns", "latency_ns", "window_delay_ns", "k_per_s", "slew_up_v_per_us",
                 "slew_down_v_per_us", "dc_gain", "gate_rest_v"):
        print(f"loop_{name} = {getattr(loop, name):.6g}")
    print(f"settle_us = {result['settle_us']:.6g}")
    print(f"gate_overshoot_pct = {result['gate_overshoot_pct']:.6g}")
    print(f"lost_pulses = {result['lost_pulses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
