"""Calibrated threshold of one mismatch sample at DC, with the model's two searches driving the channel."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from taurx import model
from taurx.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CHAIN_RESET = 144             # zero-trim code plus k, held while the AGC search runs
LIT_UA = 10.0
LINEAR_V = 0.2                # limiter output off its rails
DECISION_STEPS = 12
DECISION_UA = 0.002
DECISION_V = 0.002
OUT_OF_WINDOW_MV = 99.0
COMMAND_LIMIT = 60            # operating points in one sample, so a runaway search ends


def deck_text(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def header_files(folder):
    """The corner's header and cells as files; signoff may hand either a path or the text itself."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set")
        path = Path(value)
        if "\n" not in value and path.is_file():
            files.append(path.resolve())
        else:
            written = folder / f"{name.lower()}.spice"
            written.write_text(value + "\n")
            files.append(written)
    return files


# COMPARATOR OFFSETS

def offsets(folder, header, netlist):
    """SA1, SA2 and converter offsets in mV from their own instances, as the decision's difference."""
    body = (ROOT / "benches" / "yield_offsets.sp").read_text().split("\n", 1)[1]
    deck = folder / "yield_offsets.sp"
    deck.write_text(deck_text("yield offsets", header, netlist, body))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         timeout=1800)
    (folder / "yield_offsets.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"offset run failed with exit {run.returncode}")
    found = model.read_figures(run.stdout, ["sa1_mv", "sa2_mv", "converter_mv"])
    for name, value in found.items():
        if abs(value) >= OUT_OF_WINDOW_MV:
            raise ModelError(f"{name} is outside the offset window")
    return found


# CHANNEL AT DC

LOGIC_BUFFERS = ("xbt", "xba", "xbsa", "xbcal", "xbdone", "xbq")
DECISION = ("xsa1", "xsa2", "xd2c")
FLOATING = ("pre_p", "pre_n", "sa_clk", "cal_done")
PINS = ("t7 t6 t5 t4 t3 t2 t1 t0 a6 a5 a4 a3 a2 a1 a0 cal")


def dc_top(text):
    """The channel without its logic buffers and comparators, its trim and cal nets as pins.

    The comparators and buffers carry no DC current into the analog nets. Without them every
    operating point of the extracted channel takes about 2 s, and a sample needs about 24.
    """
    lines, removed, ports = [], set(), False
    for line in text.splitlines():
        if line.startswith(".subckt taurx "):
            lines.append(f".subckt taurx_dc vdd vss pd {PINS}")
            ports = True
            continue
        if ports and line.startswith("+"):
            continue
        ports = False
        name = line.split()[0] if line.split() else ""
        group = next((prefix for prefix in LOGIC_BUFFERS + DECISION if name.startswith(prefix)), None)
        if group:
            removed.add(group)
            continue
        if line.startswith(".ends"):
            # Nets left with only capacitors once the comparators are gone get a DC path.
            lines += [f"rfloat_{net} {net} vss 1g" for net in FLOATING]
            line = ".ends taurx_dc"
        lines.append(line)
    missing = set(LOGIC_BUFFERS + DECISION) - removed
    if missing or not any(line.startswith(".subckt taurx_dc") for line in lines):
        raise ModelError(f"spice/taurx.spice no longer has {', '.join(sorted(missing)) or 'its subcircuit'}")
    return "\n".join(lines)


def channel_body(vdd):
    top = dc_top((ROOT / "spice" / "taurx.spice").read_text())
    pins = [f"v{pin} {pin} 0 dc 0" for pin in PINS.split()]
    return "\n".join(["vdd vdd 0 {vdd}",
                      "ilight vdd pdi dc 0",
                      "cpd pdi vdd 2p",
                      "rpd pdi pdl 10",
                      "lpd pdl pd 1n",
                      "cpad pd 0 0.25p"]
                     + pins + [top, f"xdut vdd 0 pd {PINS} taurx_dc", ".end"])


class Channel:
    """The channel at DC in one interactive ngspice; each operating point restarts from scratch."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.vdd = vdd
        self.count = 0
        deck = folder / "yield_channel.sp"
        deck.write_text(deck_text("yield channel at DC", header, netlist, channel_body(vdd)))
        self.log = open(folder / "yield_channel.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1)
        self.send([])

    def send(self, commands):
        """Sends commands and returns what ngspice printed; an error, an abort or a lost run fails."""
        self.count += 1
        if self.count > COMMAND_LIMIT:
            raise ModelError("too many commands to the channel")
        marker = f"@@end{self.count}"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise ModelError("ngspice stopped: " + " | ".join(lines[-5:]))
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip())
        for line in lines:
            lowered = line.lower()
            if re.search(r"\berror\b|aborted|singular matrix|source stepping failed|transient op", lowered):
                raise ModelError(f"ngspice: {line.strip()}")
        return lines

    def point(self, settings, probes):
        """One operating point after the given pin and source values; the probes in volts."""
        commands = [f"alter {name} dc = {value}" for name, value in settings.items()] + ["op"]
        for index, probe in enumerate(probes):
            commands += [f"let probe{index} = {probe}", f"print probe{index}"]
        values = {}
        for line in self.send(commands):
            match = re.fullmatch(r"probe(\d+) = (\S+)", line.strip())
            if match:
                values[int(match.group(1))] = float(match.group(2))
        if sorted(values) != list(range(len(probes))):
            raise ModelError(f"no value printed for {probes}")
        return [values[index] for index in range(len(probes))]

    def codes(self, prefix, code, bits):
        return {f"v{prefix}{index}": self.vdd * ((code >> index) & 1) for index in range(bits)}

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


TIA = "v(xdut.tia_out) - v(xdut.dum_out)"
CONVERTER = "v(xdut.lim_n) - v(xdut.lim_p)"


def decision_point(channel, level, lit_ua):
    """Light (uA) and TIA difference (V) where the converter input crosses level, and the dark and lit levels.

    Bisection until the limiter is off its rails, then regula falsi; every step is one operating
    point, and the count is bounded.
    """
    low, high = 0.0, lit_ua
    tia_low, f_low = channel.point({"ilight": 0}, [TIA, CONVERTER])
    tia_high, f_high = channel.point({"ilight": f"{high}u"}, [TIA, CONVERTER])
    dark, lit = tia_low, tia_high
    f_low, f_high = f_low - level, f_high - level
    if not (f_low < 0 < f_high):
        raise ModelError(f"the converter input does not cross its offset between dark and {lit_ua} uA")
    for _ in range(DECISION_STEPS):
        linear = abs(f_low) < LINEAR_V and abs(f_high) < LINEAR_V
        middle = low - f_low * (high - low) / (f_high - f_low) if linear else (low + high) / 2
        tia_middle, f_middle = channel.point({"ilight": f"{middle}u"}, [TIA, CONVERTER])
        f_middle -= level
        if f_middle < 0:
            low, tia_low, f_low = middle, tia_middle, f_middle
        else:
            high, tia_high, f_high = middle, tia_middle, f_middle
        if high - low < DECISION_UA or abs(f_middle) < DECISION_V:
            break
    share = -f_low / (f_high - f_low)
    return low + share * (high - low), tia_low + share * (tia_high - tia_low), dark, lit


def calibrated_threshold(folder, header, netlist, vdd, comparators=None):
    """Threshold less the midpoint of the regulated swing after the model's two searches, in mV.

    SA decisions take their own offsets: high means the input difference exceeds the offset, and
    the FSM then clears the trial bit. The converter's input is lim_n less lim_p.
    """
    folder = Path(folder)
    if comparators is None:
        comparators = offsets(folder, header, netlist)
    channel = Channel(folder, header, netlist, vdd)
    try:
        # AGC SEARCH AT DARK, CHAIN AT ITS RESET CODE
        start = {"vcal": vdd, **channel.codes("t", CHAIN_RESET, model.CHAIN_BITS)}

        def agc_high(code):
            preamp, = channel.point({**start, **channel.codes("a", code, model.AGC_BITS)},
                                    ["v(xdut.xagc.pa_p) - v(xdut.xagc.pa_n)"])
            return preamp * 1e3 > comparators["sa2_mv"]

        agc_code = model.sar(agc_high, model.AGC_BITS)

        # CHAIN SEARCH AT DARK
        def chain_high(code):
            limiter, = channel.point({**channel.codes("a", agc_code, model.AGC_BITS),
                                      **channel.codes("t", code, model.CHAIN_BITS)},
                                     ["v(xdut.lim_p) - v(xdut.lim_n)"])
            return limiter * 1e3 > comparators["sa1_mv"]

        chain_code = model.sar(chain_high, model.CHAIN_BITS)
        final = min(chain_code + model.THRESHOLD_CODE, 2 ** model.CHAIN_BITS - 1)

        # RELEASE, LEVELS AND DECISION
        channel.send([f"alter vcal dc = 0"] + [f"alter {name} dc = {value}" for name, value in
                                                channel.codes("t", final, model.CHAIN_BITS).items()])
        at, decision, dark, lit = decision_point(channel, comparators["converter_mv"] * 1e-3, LIT_UA)
    finally:
        channel.close()
    swing = dark - lit
    if not swing > 0:
        raise ModelError(f"no regulated swing: dark {dark:.4g} V, lit {lit:.4g} V")
    return {"error_mv": (decision - (dark + lit) / 2) * 1e3, "swing_mv": swing * 1e3,
            "agc_code": agc_code, "chain_code": chain_code, "final_code": final,
            "decision_ua": at, **comparators}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = header_files(folder)
        result = calibrated_threshold(folder, header, netlist, vdd)
    except (KeyError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"passed = {int(abs(result['error_mv']) <= model.LIMIT_MV)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
