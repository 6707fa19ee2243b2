"""Calibrated threshold of one mismatch sample at DC, with the model's two searches driving the channel."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from taurx import model
from taurx.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CHAIN_RESET = 144             # zero-trim code plus k, held while the AGC search runs
LIT_UA = 10.0
DECISION_STEPS = 12            # search points after dark and lit; the CI of 1c11d0c used at most 10
DECISION_UA = 0.002            # a bracket this narrow in light ends the search, about 15 uV at the TIA
DECISION_V = 0.002             # converter input this near its offset ends it, about 15 uV at the TIA
DECISION_TIA_V = 20e-6          # a bracket this narrow at the TIA ends the search
DECISION_STEP_V = 0.002        # first step of the aim away from the middle, at the TIA
RAIL_V = 0.05                 # a node this near a rail gets no nodeset
RAIL_SHARE = 0.8              # a converter input under this share of the rails is off them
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

def start_offsets(folder, header, netlist):
    """Starts the run of SA1, SA2 and the converter on instances of their own; it needs no channel."""
    body = (ROOT / "benches" / "yield_offsets.sp").read_text().split("\n", 1)[1]
    deck = folder / "yield_offsets.sp"
    deck.write_text(deck_text("yield offsets", header, netlist, body))
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish_offsets(folder, process):
    """SA1, SA2 and converter offsets in mV, as the decision's difference, once their run has ended."""
    try:
        output, _ = process.communicate(timeout=1800)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise ModelError("the offset run took longer than 30 minutes") from None
    (folder / "yield_offsets.log").write_text(output)
    if process.returncode != 0:
        raise ModelError(f"offset run failed with exit {process.returncode}")
    found = model.read_figures(output, ["sa1_mv", "sa2_mv", "converter_mv"])
    for name, value in found.items():
        if abs(value) >= OUT_OF_WINDOW_MV:
            raise ModelError(f"{name} is outside the offset window")
    return found


# CHANNEL AT DC

LOGIC_BUFFERS = ("xbt", "xba", "xbsa", "xbcal", "xbdone", "xbq")
DECISION = ("xsa1", "xsa2", "xd2c")
# out also feeds the AGC's window; held low at DC, the timer keeps the loop running as in the dark.
FLOATING = ("pre_p", "pre_n", "sa_clk", "cal_done", "out")
PINS = ("t7 t6 t5 t4 t3 t2 t1 t0 a6 a5 a4 a3 a2 a1 a0 cal vg_hold hold")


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
            # Over a pattern the 3 pF integrator holds the gain; the switch holds vg at DC. It is
            # a bench element in place of that capacitor: vg is held at its DC value at 10 uA, so a
            # gate that cycles on a pattern (note "AGC loop limit cycle") is not seen.
            lines.append("shold vg vg_hold hold vss hold_switch")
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
                      "cpad pd 0 0.25p",
                      # on at the hold pin's vdd at every corner, off at 0; 1 Ohm against the
                      # integrator's microamps, 1 TOhm against its 3 pF
                      ".model hold_switch sw vt=0.9 vh=0 ron=1 roff=1e12"]
                     + pins + [top, f"xdut vdd 0 pd {PINS} taurx_dc", ".end"])


def read_raw_point(text):
    """Node voltages of an ASCII raw file of one operating point, without the devices' inner nodes."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1:3] for index in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(token) for token in tokens[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise ModelError(f"unreadable operating point: {error}") from None
    if len(values) != count or len(tokens) != count + 1:
        raise ModelError("the operating point has not one value for each variable")
    voltages = {}
    for (name, kind), value in zip(names, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and "#" not in node:
            voltages[node] = value
    if not voltages:
        raise ModelError("the operating point holds no node voltage")
    return voltages


class Channel:
    """The channel at DC in one interactive ngspice.

    Each operating point restarts from scratch, from the .nodeset values when the deck has them.
    """

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.vdd = vdd
        self.count = 0
        self.settings = {}
        self.deck = deck_text("yield channel at DC", header, netlist, channel_body(vdd))
        deck = folder / "yield_channel.sp"
        deck.write_text(self.deck)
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
        started = time.monotonic()
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise ModelError("ngspice stopped: " + " | ".join(lines[-5:]))
            self.log.write(line)
            if line.strip() == marker:
                self.log.write(f"* command {self.count} took {time.monotonic() - started:.2f} s\n")
                break
            lines.append(line.rstrip())
        for line in lines:
            lowered = line.lower()
            if re.search(r"\berror\b|aborted|singular matrix|source stepping failed|transient op", lowered):
                raise ModelError(f"ngspice: {line.strip()}")
        return lines

    def alters(self, settings):
        """Commands that set the given sources, which the channel keeps for its restarts."""
        self.settings.update(settings)
        return [f"alter {name} dc = {value}" for name, value in settings.items()]

    def point(self, settings, probes):
        """One operating point after the given pin and source values; the probes in volts."""
        commands = self.alters(settings) + ["op"]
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

    def restart_near(self, settings=None):
        """Loads the channel again with the last operating point as its .nodeset, sources as they are
        with settings applied.

        Nodes within RAIL_V of a rail get none: they are mostly logic, the inverters behind the trim
        bits among them, which a trial flips, and Newton fails to flip a node held near its old
        level but settles it from its usual start. The nodesets only start Newton, which converges
        to the same solution as from scratch.
        """
        raw = self.folder / "yield_nodeset.raw"
        self.send(["set filetype=ascii", f"write {raw.name}"])
        voltages = read_raw_point(raw.read_text())
        kept = {node: value for node, value in voltages.items() if RAIL_V < value < self.vdd - RAIL_V}
        (self.folder / "yield_nodeset.sp").write_text(
            "".join(f".nodeset v({node})={value:.12g}\n" for node, value in kept.items()))
        deck = self.folder / "yield_channel_nodeset.sp"
        deck.write_text(self.deck.replace("\n.end\n", "\n.include yield_nodeset.sp\n.end\n"))
        if ".include yield_nodeset.sp" not in deck.read_text():
            raise ModelError("the channel deck has no .end line to put the nodesets before")
        self.alters(settings or {})
        # remcirc frees the circuit in use first; each load holds about 0.6 GB of mismatch models
        self.send(["remcirc", f"source {deck.name}"] + self.alters(self.settings))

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


def light_for(points, tia):
    """Light (uA) at which the TIA difference reaches tia, interpolated between the nearest points run.

    The TIA difference falls as the light rises; the interpolation is piecewise between
    neighbours, so each new point sharpens it.
    """
    ordered = sorted(points, key=lambda point: point[0])
    for (light_a, tia_a, _), (light_b, tia_b, _) in zip(ordered, ordered[1:]):
        if tia_b <= tia <= tia_a and tia_a > tia_b:
            return light_a + (tia_a - tia) * (light_b - light_a) / (tia_a - tia_b)
    return None


def decision_point(channel, level, lit_ua):
    """Light (uA) and TIA difference (V) where the converter input crosses level, and the dark and lit levels.

    The search runs on the TIA difference, and the light for each aimed level is interpolated from
    the points already run. A calibrated threshold lies near the middle of the dark and lit levels,
    so that is the first aim; while both ends of the bracket sit on the limiter's rails the aim
    stays there, or steps from the nearer end towards the crossing, doubling each time. Once an
    end is off the rails the aim follows the steepest slope seen, and with both ends off it is
    regula falsi. Every step is one operating point, and the count is bounded.
    """
    points = []

    def run(light_ua):
        tia, converter = channel.point({"ilight": f"{light_ua}u" if light_ua else 0}, [TIA, CONVERTER])
        points.append((light_ua, tia, converter - level))
        return points[-1]

    low, high = run(0.0), run(lit_ua)
    dark, lit = low[1], high[1]
    if not (low[2] < 0 < high[2]):
        raise ModelError(f"the converter input does not cross its offset between dark and {lit_ua} uA")
    rail = min(-low[2], high[2])
    prior, step = (dark + lit) / 2, DECISION_STEP_V
    for _ in range(DECISION_STEPS):
        linear = [end for end in (low, high) if abs(end[2]) < RAIL_SHARE * rail]
        if len(linear) == 2:
            aim = low[1] - low[2] * (high[1] - low[1]) / (high[2] - low[2])
        elif linear:
            slope = max(abs((b[2] - a[2]) / (b[1] - a[1])) for a in points for b in points if a[1] != b[1])
            end = linear[0]
            aim = end[1] + end[2] / slope
        elif low[1] - step > prior > high[1] + step:
            aim = prior
        else:
            # the crossing lies beyond the nearer end of the bracket, seen from the prior
            aim = low[1] - step if abs(low[1] - prior) < abs(high[1] - prior) else high[1] + step
            step *= 2
        light = light_for(points, aim)
        width = high[0] - low[0]
        if light is None or not low[0] + 0.01 * width < light < high[0] - 0.01 * width:
            light = low[0] + width / 2
        middle = run(light)
        if middle[2] < 0:
            low = middle
        else:
            high = middle
        if high[0] - low[0] < DECISION_UA or low[1] - high[1] < DECISION_TIA_V or abs(middle[2]) < DECISION_V:
            break
    else:
        raise ModelError(f"the decision search did not close in {DECISION_STEPS} points")
    if max(abs(low[2]), abs(high[2])) < RAIL_SHARE * rail:
        share = -low[2] / (high[2] - low[2])
        return low[0] + share * (high[0] - low[0]), low[1] + share * (high[1] - low[1]), dark, lit
    # An end on the rails would bend the interpolation; the end off them is within DECISION_V of
    # the level, a few tens of uV at the TIA behind the chain's gain.
    nearer = min((low, high), key=lambda end: abs(end[2]))
    return nearer[0], nearer[1], dark, lit


def calibrated_threshold(folder, header, netlist, vdd, comparators=None):
    """Threshold less the midpoint of the regulated swing after the model's two searches, in mV.

    SA decisions take their own offsets: high means the input difference exceeds the offset, and
    the FSM then clears the trial bit. The converter's input is lim_n less lim_p.
    """
    folder = Path(folder)
    # The comparators' own run goes on beside the channel's first operating points, which do not
    # need its offsets yet; each run is one ngspice of one thread.
    running = start_offsets(folder, header, netlist) if comparators is None else None
    found = dict(comparators or {})

    def offset(name):
        nonlocal running
        if running is not None:
            found.update(finish_offsets(folder, running))
            running = None
        return found[name]

    try:
        channel = Channel(folder, header, netlist, vdd)
        try:
            # AGC SEARCH AT DARK, CHAIN AT ITS RESET CODE
            # From scratch every point needs gmin stepping. From nodesets at the first trial's
            # point, Newton reaches the point of any other AGC or trim code in a few iterations.
            start = {"vcal": vdd, **channel.codes("t", CHAIN_RESET, model.CHAIN_BITS)}
            channel.point({**start, **channel.codes("a", 1 << model.AGC_BITS - 1, model.AGC_BITS)},
                          ["v(xdut.xagc.pa_p)"])
            channel.restart_near()

            def agc_high(code):
                preamp, = channel.point({**start, **channel.codes("a", code, model.AGC_BITS)},
                                        ["v(xdut.xagc.pa_p) - v(xdut.xagc.pa_n)"])
                return preamp * 1e3 > offset("sa2_mv")

            agc_code = model.sar(agc_high, model.AGC_BITS)

            # CHAIN SEARCH AT DARK
            agc_bits = channel.codes("a", agc_code, model.AGC_BITS)

            def chain_high(code):
                limiter, = channel.point({**agc_bits, **channel.codes("t", code, model.CHAIN_BITS)},
                                         ["v(xdut.lim_p) - v(xdut.lim_n)"])
                return limiter * 1e3 > offset("sa1_mv")

            chain_code = model.sar(chain_high, model.CHAIN_BITS)
            final = min(chain_code + model.THRESHOLD_CODE, 2 ** model.CHAIN_BITS - 1)

            # RELEASE AND THE REGULATED GAIN
            # At the lit level the loop settles at DC as it does on a pattern's '1's. Over a pattern
            # the integrator then holds vg, so the dark level and the search run with vg held there;
            # a DC point with the loop closed at any other light would move the gain with it.
            channel.send(channel.alters({"vcal": 0, **channel.codes("t", final, model.CHAIN_BITS)}))
            held, = channel.point({"ilight": f"{LIT_UA}u"}, ["v(xdut.vg)"])
            channel.restart_near({"vvg_hold": held, "vhold": vdd})

            # LEVELS AND DECISION
            at, decision, dark, lit = decision_point(channel, offset("converter_mv") * 1e-3, LIT_UA)
        finally:
            channel.close()
    finally:
        if running is not None:
            running.kill()
            running.communicate()
    comparators = {name: offset(name) for name in ("sa1_mv", "sa2_mv", "converter_mv")}
    swing = dark - lit
    if not swing > 0:
        raise ModelError(f"no regulated swing: dark {dark:.4g} V, lit {lit:.4g} V")
    return {"error_mv": (decision - (dark + lit) / 2) * 1e3, "swing_mv": swing * 1e3,
            "agc_code": agc_code, "chain_code": chain_code, "final_code": final,
            "decision_ua": at, "vg_held": held, **comparators}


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
