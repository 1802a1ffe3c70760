import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 20.0
# the second period is drawn, since the first starts from the operating point
START_NS, STOP_NS = 6.0, 18.5


def load(path):
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    header, body = rows[0], np.array(rows[1:], dtype=float)
    return {name: body[:, i] for i, name in enumerate(header)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="?", default=ROOT / "build/wake_lead/slow/wake_transient.csv", type=Path)
    parser.add_argument("png", nargs="?", default=ROOT / "doc/wake_transient.png", type=Path)
    parser.add_argument("--corner", default="slow")
    args = parser.parse_args()
    waves = load(args.data)
    time = waves["time_ns"] - PERIOD_NS
    shown = (time >= START_NS) & (time <= STOP_NS)

    figure, (clocks, tails) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=(2, 3))
    clocks.plot(time[shown], waves["clk_v"][shown], color="0.6", label="CLK")
    clocks.plot(time[shown], waves["wake_v"][shown], color="tab:blue", label="WAKE")
    clocks.plot(time[shown], waves["latch_v"][shown], color="tab:orange", label="LATCH")
    clocks.set_ylabel("V")
    clocks.legend(loc="center left", fontsize=8, frameon=False)

    tails.plot(time[shown], waves["tail_a_ua"][shown], color="tab:green", label="tail_a")
    tails.plot(time[shown], waves["tail_b_ua"][shown], color="tab:red", linestyle="--", label="tail_b")
    tails.set_ylabel("tail current (µA)")
    tails.set_xlabel("time in the period (ns)")
    tails.legend(loc="center right", fontsize=8, frameon=False)

    for axes in (clocks, tails):
        axes.grid(color="0.9")
    figure.suptitle(f"Preamplifier tails at the WAKE edge, slice 1, {args.corner}, 5.5 ns lead", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
