import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from session import Session  # noqa: E402
from virta import trim  # noqa: E402

SPAN = 40e-3
BISECTIONS = 12
DECIDED_AT = 39e-9
TAP = 9.375e-3


class Slice:
    def __init__(self, session, vdd, temp):
        self.session = session
        self.set_conditions(vdd, temp)

    def set_conditions(self, vdd, temp):
        self.vdd = vdd
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command(f"option temp={temp}")

    def fires(self, code, delta):
        # alterparam takes one parameter a command
        self.session.command(f"alterparam delta={delta:.6e}")
        for bit in range(4):
            self.session.command(f"alterparam trim{bit}={code >> bit & 1}")
        self.session.command("reset")
        self.session.command("run")
        out = self.session.values(f"meas tran decision find v(out) at={DECIDED_AT}")["decision"]
        return out > self.vdd / 2

    def threshold(self, code):
        """The input above the ideal threshold at which the slice starts to fire, by bisection."""
        low, high = -SPAN, SPAN
        if self.fires(code, low) or not self.fires(code, high):
            raise RuntimeError(f"the threshold at code {code} lies outside +-{SPAN * 1e3:g} mV")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            low, high = (low, middle) if self.fires(code, middle) else (middle, high)
        return (low + high) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice", type=int, default=1, choices=range(1, 32), metavar="1..31")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    session = Session(folder / "trim.log")
    taps = {"tap_low": f"{args.slice * TAP:.6g}", "tap_high": f"{(32 - args.slice) * TAP:.6g}"}
    session.command(f"source {deck.compose(deck.ROOT / 'benches/trim.sp', folder, taps)}")
    slice_ = Slice(session, vdd, temp)

    # untrimmed offset at the corner
    # codes 7 and 8 correct by one step either way, so their mean threshold is the offset with no trim
    below, above = slice_.threshold(7), slice_.threshold(8)
    print(f"offset_before_mv = {(below + above) / 2 * 1e3:.4f}")
    print(f"step_mv = {(below - above) / 2 * 1e3:.4f}")

    # production search at 1.2 V and 27 C
    slice_.set_conditions(1.2, 27)
    decide = lambda codes: np.array([slice_.fires(int(code), trim.TEST_INPUT_ABOVE_TAP) for code in codes])
    code = int(trim.search_codes(decide, 1)[0])
    print(f"trim_code = {code}")

    # residual at the corner
    slice_.set_conditions(vdd, temp)
    residual = slice_.threshold(code)
    print(f"residual_signed_mv = {residual * 1e3:.4f}")
    print(f"residual_mv = {abs(residual) * 1e3:.4f}")
    session.close()


if __name__ == "__main__":
    main()
