"""Plot of one channel run: light, both TIA outputs and out."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from taurx.channel import COLUMNS  # noqa: E402
from taurx.measure import MeasureError, read_wrdata  # noqa: E402


def plot(record, output, start=4.2e-6, stop=4.6e-6):
    columns = read_wrdata(record, COLUMNS)
    time = columns["time"]
    shown = (time >= start) & (time <= stop)
    t = time[shown] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    axes[0].plot(t, columns["light"][shown] * 1e6, color="tab:orange")
    axes[0].set_ylabel("light (uA)")
    axes[1].plot(t, columns["tia"][shown], label="tia_out")
    axes[1].plot(t, columns["dum"][shown], label="dum_out")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)
    axes[2].plot(t, columns["v(out)"][shown], color="black")
    axes[2].set_ylabel("out (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle(f"{Path(record).parent.name}: PRBS-7 at 80 Mbit/s, drawn core extracted")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    runs = sorted(Path(sys.argv[1]).glob("channel/*/channel.txt"))
    if not runs:
        print(f"plot: no channel.txt under {sys.argv[1]}", file=sys.stderr)
        return 1
    try:
        plot(runs[0], sys.argv[2])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
