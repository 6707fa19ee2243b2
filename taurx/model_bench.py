import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from taurx import channel, measure, model
from taurx.light import BIT_NS, pwl_points, pwl_text
from taurx.model import ModelError
from taurx.yield_bench import calibrated_threshold

ROOT = Path(__file__).resolve().parent.parent

CHAIN_CODE = 64 + 80          # zero-trim code plus the threshold step, as in dc_rig.inc
STEP_AT_NS = 20.0
PATTERN_START_NS = 50.0
# single bits after long and short gaps, and runs of 7 and 2, as PRBS-7 holds
CHAIN_BITS = [1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0,
              1, 0, 1, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0]

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|no such vector",
                     re.IGNORECASE | re.MULTILINE)


# DECKS

def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def expand(text, root=ROOT, cells=frozenset(), depth=0):
    """Deck text with the project's own includes inlined and $ROOT replaced by the project root.

    ngspice does not expand $ROOT, and the line that names it sits two includes down from the
    channel bench, so every include that resolves inside the project is copied in.
    """
    if depth > 8:
        raise ModelError("includes nest deeper than 8")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        path = Path(match.group(1)) if match else None
        if path is None or path.is_absolute() or not (root / path).is_file():
            lines.append(line)
            continue
        included = (root / path).read_text()
        own = subckt_names(included) & cells
        if own:
            raise ModelError(f"{path} holds its own copy of {', '.join(sorted(own))}")
        lines.append(f"* {path}")
        lines.append(expand(included, root, cells, depth + 1))
    return "\n".join(lines).replace("$ROOT", str(root))


def deck(bench, header, netlist, params=None, root=ROOT):
    """The bench's deck with the header, the netlist and the parameters after its title line."""
    title, _, body = (root / bench).read_text().partition("\n")
    cells = subckt_names(Path(netlist).read_text())
    head = [title, f".include \"{header}\"", f".include \"{netlist}\""]
    head += [f".param {name} = {value}" for name, value in (params or {}).items()]
    return "\n".join(head) + "\n" + expand(body, root, cells) + "\n"


def run(name, text, folder):
    """Runs one deck in folder and returns its log; any ngspice failure raises ModelError."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    with open(Path(folder) / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (Path(folder) / f"{name}.log").read_text()
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    failure = FAILURE.search(output)
    if failure:
        raise ModelError(f"{name}: ngspice reports '{failure.group(0).strip()}'")
    return output


# BLOCK RUNS

def settle(folder, header, netlist):
    log = run("model_dc", deck("benches/model_dc.sp", header, netlist), folder)
    return model.read_figures(log, ["vg_v", "dum_out_v", "swing_mv"])


def step_figures(time_ns, depth_mv, step_at_ns=STEP_AT_NS):
    """Step height, f0 and Q of the depth record of the TIA pair."""
    before = depth_mv[(time_ns > step_at_ns - 5) & (time_ns < step_at_ns)]
    end = time_ns[-1]
    last = depth_mv[time_ns > end - 5]
    earlier = depth_mv[(time_ns > end - 15) & (time_ns <= end - 10)]
    if not len(before) or not len(last) or not len(earlier):
        raise ModelError("the step record is too short")
    height = float(np.mean(last) - np.mean(before))
    if not height > 0:
        raise ModelError(f"the light step gives no depth ({height:.3g} mV)")
    if abs(np.mean(last) - np.mean(earlier)) > 0.02 * height:
        raise ModelError("the TIA step has not settled by the end of its record")
    after = time_ns >= step_at_ns
    f0_hz, q = model.second_order_fit(time_ns[after], depth_mv[after] - np.mean(before), height)
    return height, f0_hz, q


def tia_step(folder, header, netlist, vg):
    params = {"vg_agc": f"{vg:.6g}", "step_at": f"{STEP_AT_NS:g}n"}
    run("model_tia_step", deck("benches/model_tia_step.sp", header, netlist, params), folder)
    record = measure.read_wrdata(Path(folder) / "model_step.txt", ["time", "depth"])
    return step_figures(record["time"] * 1e9, record["depth"] * 1e3)


def code_params(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(8)}


def chain_distortion(time_ns, depth, out, flip, vdd):
    """Output width at vdd/2 less input width at the flip level, for every input pulse."""
    sent = measure.pulses(time_ns, depth, flip)
    got = measure.pulses(time_ns, out, vdd / 2)
    delay = measure.latency(sent, got)
    return measure.width_distortion(sent, got, delay, (0.0, time_ns[-1]), bit=BIT_NS)


def chain_skew(folder, header, netlist, swing_mv, dum_level, vdd, code=CHAIN_CODE):
    pattern = pwl_text(pwl_points(CHAIN_BITS, PATTERN_START_NS), name="vpattern", plus="pattern",
                       minus="0", scale="swing")
    (Path(folder) / "model_pattern.inc").write_text(pattern)
    stop_ns = PATTERN_START_NS + (len(CHAIN_BITS) + 2) * BIT_NS
    params = {"swing": f"{swing_mv * 1e-3:.6g}", "dum_level": f"{dum_level:.6g}", "tstop": f"{stop_ns:g}n"}
    params.update(code_params(code))
    log = run("model_chain", deck("benches/model_chain.sp", header, netlist, params), folder)
    flip_mv = model.read_figures(log, ["flip_mv"])["flip_mv"]
    if not 0 < flip_mv < swing_mv:
        raise ModelError(f"the chain flips at {flip_mv:.3g} mV, outside the {swing_mv:.3g} mV swing")
    record = measure.read_wrdata(Path(folder) / "model_chain.txt", ["time", "v(pattern)", "v(out)"])
    distortion = chain_distortion(record["time"] * 1e9, record["v(pattern)"] * 1e3, record["v(out)"],
                                  flip_mv, vdd)
    return flip_mv, distortion


def threshold_error(folder, header, netlist, vdd):
    """Threshold error after calibration, crossing less midpoint (tia_out - dum_out), mV."""
    return float(calibrated_threshold(folder, header, netlist, vdd)["error_mv"])


# CHANNEL AT 10 uA

def channel_pwd(folder, header, netlist, vdd):
    run("model_channel", deck("benches/channel.sp", header, netlist, {"ipk": "10u"}), folder)
    record = measure.read_wrdata(Path(folder) / "channel.txt", channel.COLUMNS)
    result, problems = channel.figures(record, vdd)
    if "pwd_ns" not in result:
        raise ModelError(f"the channel run gives no pulse widths: {'; '.join(problems)}")
    largest, smallest = result["pwd_ns"]
    return largest, smallest


# MAIN

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: no signoff environment ({error})", file=sys.stderr)
        return 1

    figures = {}
    try:
        settled = settle(folder, header, netlist)
        swing_mv = settled["swing_mv"]
        figures.update(vg_v=settled["vg_v"], swing_mv=swing_mv)

        step_mv, f0_hz, q = tia_step(folder, header, netlist, settled["vg_v"])
        figures.update(step_mv=step_mv, f0_mhz=f0_hz / 1e6, q=q)

        flip_mv, distortion = chain_skew(folder, header, netlist, swing_mv, settled["dum_out_v"], vdd)
        chain_pwd_ns = float(np.mean(distortion))
        figures.update(chain_code=CHAIN_CODE, flip_mv=flip_mv, chain_pwd_ns=chain_pwd_ns,
                       chain_pwd_max_ns=float(np.max(distortion)), chain_pwd_min_ns=float(np.min(distortion)))

        error_mv = threshold_error(folder, header, netlist, vdd)
        figures.update(threshold_error_mv=error_mv)

        model_max, model_min = model.pwd_ns(swing_mv, f0_hz, q, error_mv, chain_pwd_ns)
        figures.update(model_pwd_max_ns=model_max, model_pwd_min_ns=model_min)

        channel_max, channel_min = channel_pwd(folder, header, netlist, vdd)
        figures.update(channel_pwd_max_ns=channel_max, channel_pwd_min_ns=channel_min)
    except (ModelError, measure.MeasureError, OSError) as error:
        for name, value in figures.items():
            print(f"model: {name} {value:.6g} before the failure", file=sys.stderr)
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"pwd_error_ns = {model_max - channel_max:.6g}")
    print(f"pwd_error_ns = {model_min - channel_min:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
