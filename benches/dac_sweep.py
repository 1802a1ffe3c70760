import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from session import Session  # noqa: E402
from trim import TAP, Slice  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
session = Session(folder / "sweep.log")
params = {"tap_low": f"{TAP:.6g}", "tap_high": f"{31 * TAP:.6g}"}
session.command(f"source {deck.compose(deck.ROOT / 'benches/trim.sp', folder, params)}")
slice_ = Slice(session, vdd, temp)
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
