import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from session import Session  # noqa: E402
from virta import trim  # noqa: E402

SPAN = 60e-3
RESOLUTION = 20e-6
# one period is run, and its decision is read from the SR latch after LATCH has fallen
DECIDED_AT = 19.5e-9
TAP = 9.375e-3
TOP = trim.TRIM_CODES - 1


class Slice:
    decided_at = DECIDED_AT

    def __init__(self, session, vdd, temp):
        self.session = session
        self.set_conditions(vdd, temp)

    def set_conditions(self, vdd, temp):
        self.vdd, self.temp = vdd, temp
        self.session.command(f"alterparam vdd={vdd}")

    def fires(self, code, delta):
        # alterparam takes one parameter a command
        self.session.command(f"alterparam delta={delta:.6e}")
        for bit in range(4):
            self.session.command(f"alterparam trim{bit}={code >> bit & 1}")

        # reset reloads the header's .temp, so the temperature is given after it and read back
        self.session.command("reset")
        self.session.command(f"option temp={self.temp}")
        deck.check_temperature(self.session.command("run"), self.temp)
        out = self.session.values(f"meas tran decision find v(out) at={self.decided_at}")["decision"]
        return out > self.vdd / 2

    def threshold(self, code, guess=0.0, width=SPAN, resolution=RESOLUTION):
        """The input above the ideal threshold at which the slice starts to fire at code.

        The bracket guess +- width is widened until the slice fires at its top and not at its
        bottom, then halved down to the resolution.
        """
        low, high = guess - width, guess + width
        while self.fires(code, low):
            low, high = low - 2 * width, low
            if low < -SPAN:
                raise RuntimeError(f"the threshold at code {code} lies below {-SPAN * 1e3:g} mV")
        while not self.fires(code, high):
            low, high = high, high + 2 * width
            if high > SPAN:
                raise RuntimeError(f"the threshold at code {code} lies above {SPAN * 1e3:g} mV")
        while high - low > resolution:
            middle = (low + high) / 2
            low, high = (low, middle) if self.fires(code, middle) else (middle, high)
        return (low + high) / 2

    def unit(self, offset, unit_guess):
        """The mean unit, from the thresholds at codes 0 and 15, each 15 units from the offset."""
        width = 3 * unit_guess
        first = self.threshold(0, offset + TOP * unit_guess, width)
        last = self.threshold(TOP, offset - TOP * unit_guess, width)
        return (first - last) / (2 * TOP)


def open_slice(folder, number, vdd, temp, log, extra=None, header=None):
    """One slice at its own taps in a session of its own, at the given supply and temperature."""
    session = Session(folder / log)
    params = {"tap_low": f"{number * TAP:.6g}", "tap_high": f"{(32 - number) * TAP:.6g}", **(extra or {})}
    session.command(f"source {deck.compose(deck.ROOT / 'benches/trim.sp', folder, params, header)}")
    return session, Slice(session, vdd, temp)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice", type=int, default=1, choices=range(1, 32), metavar="1..31")
    parser.add_argument("--wake-fall", type=float, metavar="NS", help="WAKE's falling edge, in ns from the period's start")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    extra = {} if args.wake_fall is None else {"wake_fall": f"{args.wake_fall:g}n"}
    session, slice_ = open_slice(folder, args.slice, vdd, temp, "trim.log", extra)

    # untrimmed offset and carry step at the corner
    # codes 7 and 8 correct by one unit either way, so their mean threshold is the offset with no trim
    below = slice_.threshold(7)
    above = slice_.threshold(8, below - 2 * trim.UNIT, 2 * trim.UNIT)
    offset, carry = (below + above) / 2, below - above
    print(f"offset_before_mv = {offset * 1e3:.4f}")
    print(f"carry_step_mv = {carry * 1e3:.4f}")
    unit_use = slice_.unit(offset, carry / 2)
    print(f"unit_use_mv = {unit_use * 1e3:.4f}")

    # production search at 1.2 V and 27 C
    slice_.set_conditions(1.2, 27)
    unit_search = slice_.unit(offset, unit_use)
    print(f"unit_search_mv = {unit_search * 1e3:.4f}")
    decide = lambda codes: np.array([slice_.fires(int(code), trim.TEST_INPUT_ABOVE_TAP) for code in codes])
    code = int(trim.search_codes(decide, 1)[0])
    print(f"trim_code = {code}")

    # residual at the corner
    slice_.set_conditions(vdd, temp)
    residual = slice_.threshold(code, 0.0, 2 * unit_use)
    print(f"residual_signed_mv = {residual * 1e3:.4f}")
    print(f"residual_mv = {abs(residual) * 1e3:.4f}")
    session.close()

    # ngspice runs in this process, so its time is this process's own
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")


if __name__ == "__main__":
    main()
