"""Records too long for CI, from the model fed by the block figures of a signoff run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from taurx import model
from taurx.model import ModelError

BLOCK_FIGURES = ["swing_mv", "f0_mhz", "q", "chain_pwd_ns", "threshold_error_mv"]


def prbs15(length=32767, seed=0x7FFF):
    """x^15 + x^14 + 1, Fibonacci form, first bit out first."""
    state = seed & 0x7FFF
    bits = np.empty(length, dtype=int)
    for index in range(length):
        bits[index] = state >> 14 & 1
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
    return bits


def block_figures(run, corner):
    log = Path(run) / "spec" / "model" / corner / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {log}: {error}") from None
    return model.read_figures(text, BLOCK_FIGURES)


def long_pattern(run, corner, bits):
    figures = block_figures(run, corner)
    return model.pwd_ns(figures["swing_mv"], figures["f0_mhz"] * 1e6, figures["q"],
                        figures["threshold_error_mv"], figures["chain_pwd_ns"], periods=1, bits=bits,
                        step_ns=0.05)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a signoff run, e.g. build/signoff/taurx")
    parser.add_argument("--corner", action="append", required=True)
    arguments = parser.parse_args()
    bits = prbs15()
    failed = 0
    print("| corner | PRBS-15 PWD largest (ns) | smallest (ns) | within 1.5 ns |")
    print("|---|---|---|---|")
    for corner in arguments.corner:
        try:
            largest, smallest = long_pattern(arguments.run, corner, bits)
        except ModelError as error:
            print(f"| {corner} | failed: {error} | | |")
            failed += 1
            continue
        met = max(abs(largest), abs(smallest)) <= 1.5
        print(f"| {corner} | {largest:+.3f} | {smallest:+.3f} | {'yes' if met else 'no'} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
