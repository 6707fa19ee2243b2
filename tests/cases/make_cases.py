"""Writes the synthetic run folders under tests/cases that tests/test_curves.py reads."""

from pathlib import Path

import numpy as np

from taurx.channel import COLUMNS
from taurx.light import prbs7, pwl_points

HERE = Path(__file__).parent
DECK_LINE = "* run at tt, 1.8 V, 27 C\n"


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "run.sp").write_text(DECK_LINE)


def channel():
    time = np.arange(3.0e-6, 5.85e-6, 6.25e-9)
    points = pwl_points(np.tile(prbs7(), 3), 3200.0)
    light = np.interp(time, [p[0] * 1e-9 for p in points], [p[1] for p in points])

    # AGC gate falls from its dark level with a 0.3 us time constant, and the swing follows it
    lit = time >= 3.2e-6
    gate = 1.4 - 0.3 * lit * (1 - np.exp(-(time - 3.2e-6) / 0.3e-6))
    swing = 0.07 * (1 + 3 * (gate - 1.1) / 0.3)
    tia = 0.9 - swing * light
    high = 1.8 * (light > 0.5)
    step = lambda at: 1.8 * (time >= at)
    columns = {"time": time, "v(out)": high, "v(en)": step(0.2e-6), "v(cal_done)": step(2.65e-6),
               "cal": np.zeros_like(time), "tia": tia, "dum": np.full_like(time, 0.9), "agc_gate": gate,
               "vsw_drop": np.full_like(time, 0.38), "light": 10e-6 * light, "idd": np.full_like(time, 5e-3)}
    write(HERE / "channel" / "tt_ipk_10u" / "channel.txt", COLUMNS, np.column_stack([columns[c] for c in COLUMNS]))


def noise():
    frequency = np.logspace(3, np.log10(200e6), 20)
    transimpedance = 15.5e3 / np.sqrt(1 + (frequency / 150e6) ** 2)
    density = transimpedance * 2e-12 * np.sqrt(1 + 1e4 / frequency + (frequency / 30e6) ** 2)
    folder = HERE / "noise" / "tt"
    write(folder / "noise_density.txt", ["frequency", "onoise_spectrum"], np.column_stack([frequency, density]))

    # The AC sweep of the bench lands a few ppm off the noise sweep inside the range, as here
    shifted = frequency * (1 + 2e-5 * (np.arange(len(frequency)) % (len(frequency) - 1) > 0))
    write(folder / "transimpedance.txt", ["frequency", "transimpedance"], np.column_stack([shifted, transimpedance]))


def values():
    """A values.csv as signoff writes it, with a yield row that the project's configuration lacks."""
    generator = np.random.default_rng(7)
    lines = ["row,where,value,unit,netlist", "noise,tt,0.0585353,uA,schematic"]
    threshold = np.round(generator.normal(1.2, 0.9, 20), 4)
    for name in ("threshold_error", "threshold_error_stretch"):
        lines += [f"{name},ss_cold sample {k + 1},{v:g},mV,layout" for k, v in enumerate(threshold)]
    errors = np.round(generator.normal(0.4, 0.5, 100), 4)
    lines += [f"yield_error,ss_cold sample {k + 1},{v:g},mV,layout" for k, v in enumerate(errors)]
    (HERE / "threshold" / "values.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    channel()
    noise()
    values()
