import numpy as np
import pytest

from taurx import yield_bench
from taurx.model import ModelError


# DC TOP

def test_dc_top_drops_the_logic_and_comparators():
    top = yield_bench.dc_top((yield_bench.ROOT / "spice" / "taurx.spice").read_text())
    assert top.startswith(".subckt taurx_dc vdd vss pd t7")
    names = [line.split()[0] for line in top.splitlines() if line.strip()]
    assert not any(name.startswith(("xbt", "xba", "xsa", "xd2c")) for name in names)
    assert "rfloat_pre_p" in names and names[-1] == ".ends"
    # vg can be held through a switch, as the integrator holds it over a pattern
    assert "shold vg vg_hold hold vss hold_switch" in top
    assert ".model hold_switch sw" in yield_bench.channel_body(1.8)


def test_dc_top_fails_when_a_block_is_gone():
    text = (yield_bench.ROOT / "spice" / "taurx.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("xd2c"))
    with pytest.raises(ModelError):
        yield_bench.dc_top(without)


# DECISION POINT

class LinearChannel:
    """TIA falling 8 mV per uA, and a limiter of gain 100 around a decision at -32 mV, clipped at 0.6 V."""

    def __init__(self):
        self.light = 0.0
        self.count = 0

    def point(self, settings, probes):
        self.count += 1
        value = settings["ilight"]
        self.light = float(value[:-1]) if isinstance(value, str) else float(value)
        tia = -8e-3 * self.light
        converter = float(np.clip(100 * (-0.032 - tia), -0.6, 0.6))
        return [tia, converter]


def test_decision_point_finds_the_crossing():
    channel = LinearChannel()
    at, tia, dark, lit = yield_bench.decision_point(channel, 0.05, 10.0)
    # the converter reads 50 mV at -32.5 mV of TIA, 4.0625 uA
    assert at == pytest.approx(4.0625, abs=0.003)
    assert tia == pytest.approx(-0.0325, abs=2e-5)
    assert dark == 0.0 and lit == pytest.approx(-0.08)
    # dark, lit, then the middle of their TIA levels and the chain's slope: six points in all
    assert channel.count <= 6


def test_decision_point_fails_without_a_crossing():
    with pytest.raises(ModelError):
        yield_bench.decision_point(LinearChannel(), 0.05, 3.0)


def test_header_files_need_the_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError):
        yield_bench.header_files(tmp_path)


# OPERATING POINT AS NODESETS

RAW = """Title: * yield channel at DC
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\txdut.lim_p\tvoltage
\t2\tv(m.xdut.xlim.m1#body)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.62
\t0.55
\t0.1
\t-0.002
"""


def test_raw_point_keeps_the_node_voltages():
    assert yield_bench.read_raw_point(RAW) == {"vdd": 1.62, "xdut.lim_p": 0.55}


def test_raw_point_fails_when_a_value_is_missing():
    with pytest.raises(ModelError):
        yield_bench.read_raw_point(RAW.replace("\t-0.002\n", ""))
    with pytest.raises(ModelError):
        yield_bench.read_raw_point(RAW.replace("\t0.55", "\tnot"))


def test_decision_point_fails_when_the_search_does_not_close(monkeypatch):
    monkeypatch.setattr(yield_bench, "DECISION_STEPS", 1)
    with pytest.raises(ModelError):
        yield_bench.decision_point(LinearChannel(), 0.05, 10.0)
