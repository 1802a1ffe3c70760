import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from characterise import HELD_BEFORE_LATCH  # noqa: E402
from converter import THERMOMETER, edge_in_each  # noqa: E402
from virta import measure  # noqa: E402

SETTLING = 2
SAMPLES = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = deck.raw(folder / "end_levels.raw")
    time = waves["time"]
    clock = waves["v(xadc.clk_buffered)"]
    periods = SETTLING + np.arange(SAMPLES)

    # held samples and decisions, read as the converter bench reads them
    sampling = edge_in_each(measure.crossings(time, clock, vdd / 2, rising=False), periods)
    latch = edge_in_each(measure.crossings(time, waves["v(xadc.latch_buffered)"], vdd / 2, rising=True), periods)
    held = np.interp(latch - HELD_BEFORE_LATCH, time, waves["v(xadc.holdp)"] - waves["v(xadc.holdn)"])
    therms = [waves[f"v(xadc.therm{k})"] for k in range(1, THERMOMETER + 1)]
    decisions = measure.captured_decisions(time, clock, therms, sampling, vdd / 2)

    print("held samples, mV: " + " ".join(f"{value * 1e3:.2f}" for value in held))
    print("decisions, comparators 1 to 31 a line:")
    for row in decisions:
        print("  " + "".join("1" if bit else "0" for bit in row))
    top = measure.THRESHOLDS[-1]
    print(f"end_overdrive_mv = {min(held.max() - top, -top - held.min()) * 1e3:.3f}")
    print(f"decision_errors = {measure.decision_errors(decisions, held)}")
    print(f"comparators_judged = {measure.judged_comparators(held)}")


if __name__ == "__main__":
    main()
