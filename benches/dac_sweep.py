import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import open_slice  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
session, slice_ = open_slice(folder, 1, vdd, temp, "sweep.log")
guess = 0.0
values = []
for code in range(16):
    value = slice_.threshold(code, guess, 3e-3)
    values.append(value)
    guess = value - 2.4e-3
    print(f"threshold{code}_mv = {value * 1e3:.4f}")
steps = [values[i] - values[i + 1] for i in range(15)]
print(f"smallest_step_mv = {min(steps) * 1e3:.4f}")
print(f"monotonic = {int(all(step > 0 for step in steps))}")
session.close()
