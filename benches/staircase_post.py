import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402

PERIOD = 20e-9
SETTLING = 2
# a level's code is registered at the CLK rise two periods after its own and read 10 ns later
CODE_PERIODS = 2
CODE_AT = 10e-9
EXPECTED = [0, *range(32), 31]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, bits = deck.columns(folder / "staircase.dat")
    if len(bits) != 5:
        raise ValueError(f"staircase.dat holds {len(bits)} columns of codes, not 5")
    times = (SETTLING + CODE_PERIODS + np.arange(len(EXPECTED))) * PERIOD + CODE_AT
    if times[-1] > time[-1]:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the last code")
    codes = deck.codes(times, time, bits, float(os.environ["SIGNOFF_VDD"]))
    print("staircase codes: " + " ".join(map(str, codes)))
    print(f"code_errors = {int(np.sum(codes != np.array(EXPECTED)))}")


if __name__ == "__main__":
    main()
