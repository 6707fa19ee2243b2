import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from taurx import model_bench
from taurx.model import ModelError

CASES = Path(__file__).parent / "cases"
PROJECT = CASES / "project"


def fake_ngspice(monkeypatch, log_name, returncode=0):
    def run(command, cwd, stdout, stderr):
        stdout.write((CASES / log_name).read_text())
        return subprocess.CompletedProcess(command, returncode)
    monkeypatch.setattr(model_bench.subprocess, "run", run)


# DECK TEXT

def test_includes_are_inlined_and_root_replaced():
    text = model_bench.expand((PROJECT / "benches/top.sp").read_text(), root=PROJECT)
    assert "$ROOT" not in text
    assert f'sim_args=["{PROJECT}/build/rtl/fsm.vvp"]' in text
    assert "xdut vdd 0 out chip" in text
    assert ".include benches/" not in text
    assert ".include /absolute/models.lib" in text


def test_own_copy_of_a_cell_is_refused():
    cells = model_bench.subckt_names((PROJECT / "cells.spice").read_text())
    assert cells == {"tia", "limiter"}
    with pytest.raises(ModelError, match="own copy of tia"):
        model_bench.expand((PROJECT / "benches/own_cell.sp").read_text(), root=PROJECT, cells=cells)


def test_deck_puts_header_netlist_and_params_after_the_title():
    text = model_bench.deck("benches/top.sp", "/run/header.spice", PROJECT / "cells.spice",
                            {"ipk": "10u"}, root=PROJECT)
    lines = text.splitlines()
    assert lines[0] == "test deck: includes two levels down"
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == f'.include "{PROJECT / "cells.spice"}"'
    assert lines[3] == ".param ipk = 10u"


# NGSPICE RESULTS

def test_settled_figures_are_read(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "model_dc.log")
    settled = model_bench.settle(tmp_path, "header.spice", PROJECT / "cells.spice")
    assert settled == {"vg_v": 0.940215, "dum_out_v": 0.566157, "swing_mv": 73.412}


def test_missing_figure_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "model_dc_no_swing.log")
    with pytest.raises(ModelError, match="missing figure swing_mv"):
        model_bench.settle(tmp_path, "header.spice", PROJECT / "cells.spice")


def test_aborted_run_fails_with_exit_code_zero(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "model_chain_aborted.log")
    with pytest.raises(ModelError, match="Timestep too small"):
        model_bench.run("model_chain", "title\n.end\n", tmp_path)


def test_nonzero_exit_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "model_dc.log", returncode=1)
    with pytest.raises(ModelError, match="exited with 1"):
        model_bench.run("model_dc", "title\n.end\n", tmp_path)


def test_bench_exits_nonzero_on_a_missing_figure(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, "model_dc_no_swing.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PROJECT / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert "pwd_error_ns" not in captured.out
    assert "missing figure swing_mv" in captured.err


# BLOCK FIGURES

def test_step_figures_recover_f0_and_q():
    time_ns = np.arange(0.0, 100.0, 0.02)
    w0 = 2 * np.pi * 140e6 * 1e-9
    after = time_ns >= model_bench.STEP_AT_NS
    _, response = signal.step(signal.lti([w0 ** 2], [1, w0 / 0.75, w0 ** 2]),
                              T=time_ns[after] - model_bench.STEP_AT_NS)
    depth = np.full_like(time_ns, 0.3)
    depth[after] += 70.0 * response
    height, f0_hz, q = model_bench.step_figures(time_ns, depth)
    assert height == pytest.approx(70.0, rel=1e-3)
    assert f0_hz == pytest.approx(140e6, rel=0.02)
    assert q == pytest.approx(0.75, rel=0.02)


def test_unsettled_step_fails():
    time_ns = np.arange(0.0, 40.0, 0.02)
    depth = np.where(time_ns > model_bench.STEP_AT_NS, time_ns - model_bench.STEP_AT_NS, 0.0)
    with pytest.raises(ModelError, match="not settled"):
        model_bench.step_figures(time_ns, depth)


def test_chain_distortion_is_output_width_less_input_width_at_the_flip_level():
    # input edges of 1.25 ns over 80 mV, flip at 20 mV, so each input pulse is 0.625 ns wider there
    time_ns = np.arange(0.0, 200.0, 0.01)
    depth = np.zeros_like(time_ns)
    out = np.zeros_like(time_ns)
    for start, width in ((20.0, 12.5), (60.0, 87.5), (170.0, 12.5)):
        rise = np.clip((time_ns - start + 0.625) / 1.25, 0, 1)
        fall = np.clip((time_ns - start - width + 0.625) / 1.25, 0, 1)
        depth += 80.0 * (rise - fall)
        out += 1.8 * ((time_ns >= start + 2.0) & (time_ns < start + width + 2.3))
    distortion = model_bench.chain_distortion(time_ns, depth, out, 20.0, 1.8)
    assert distortion == pytest.approx([0.3 - 0.625] * 3, abs=0.02)


# THRESHOLD ERROR

def test_threshold_error_comes_from_the_yield_bench(monkeypatch):
    calls = []

    def calibrated_threshold(folder, header, netlist, vdd):
        calls.append((folder, header, netlist, vdd))
        return {"error_mv": 1.5, "code": 141}

    monkeypatch.setattr(model_bench, "calibrated_threshold", calibrated_threshold)
    assert model_bench.threshold_error("folder", "header", "netlist", 1.8) == 1.5
    assert calls == [("folder", "header", "netlist", 1.8)]
