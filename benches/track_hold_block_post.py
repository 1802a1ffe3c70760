import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
import deck  # noqa: E402
from virta.measure import thd_dbc  # noqa: E402

PERIOD = 20e-9
SETTLING = 3
SAMPLES = 64
CYCLES = 29
HELD_AT = 12.9e-9
HOLD_FROM = 11e-9
HOLD_TO = 19.9e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, columns = deck.columns(folder / "track_hold_block.dat")
    if len(columns) != 2:
        raise ValueError(f"track_hold_block.dat holds {len(columns)} columns, not HOLDP and HOLDN")
    if not all(np.all(np.isfinite(column)) for column in (time, *columns)):
        raise ValueError("track_hold_block.dat holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise ValueError("track_hold_block.dat has times out of order")
    difference = columns[0] - columns[1]
    starts = (SETTLING + np.arange(SAMPLES)) * PERIOD
    if starts[-1] + HOLD_TO > time[-1]:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the last sample")

    # read 0.1 ns before the LATCH edge at 13 ns, where the converter decides
    held = np.interp(starts + HELD_AT, time, difference)
    print(f"thd_dbc = {thd_dbc(held, CYCLES):.2f}")

    # change of the held difference over the hold phase, after the switch has opened
    droop = np.interp(starts + HOLD_TO, time, difference) - np.interp(starts + HOLD_FROM, time, difference)
    print(f"hold_droop_uv = {1e6 * np.max(np.abs(droop)):.2f}")


if __name__ == "__main__":
    main()
