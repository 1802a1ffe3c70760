import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from virta import measure  # noqa: E402

PERIOD = 20e-9
FIN = 29 / 64 * 50e6
AMPLITUDE = 0.3 * 10 ** (-0.5 / 20)
INPUT_PHASE = 0.1
SETTLING = 3
RECORD = 64
HELD_AT = 12.95e-9
CODE_AT = 10e-9


def read_run(path, count):
    time, (holdp, holdn, *bits) = deck.columns(path)
    record = np.arange(count)
    held_times = (SETTLING + record) * PERIOD + HELD_AT
    code_times = (SETTLING + 1 + record) * PERIOD + CODE_AT
    if code_times[-1] > time[-1]:
        raise ValueError(f"{path} ends at {time[-1]:.4g} s, before the last code")
    held = np.interp(held_times, time, holdp) - np.interp(held_times, time, holdn)
    return held, deck.codes(code_times, time, bits, float(os.environ["SIGNOFF_VDD"]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--periods", type=int, help="a shorter run for timing, with no figures but its time")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = {"stop": f"{args.periods * PERIOD:.6g}"} if args.periods else None
    text = deck.run(deck.compose(deck.ROOT / "benches/converter.sp", folder, params, keep_measures=not args.periods), folder)
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    if args.periods:
        return

    held, codes = read_run(folder / "converter.dat", RECORD)
    nominal = np.arange(RECORD) * PERIOD + INPUT_PHASE / (2 * np.pi * FIN)
    fit = measure.fit_hold(held, nominal, FIN, AMPLITUDE)
    found = deck.measures(text)
    vdd = float(os.environ["SIGNOFF_VDD"])
    power = -found["supply_current"] * vdd - found["reference_current"] * 0.3

    print(f"sndr_db = {measure.sndr_db(codes, 29):.4f}")
    print(f"ideal_sndr_db = {measure.ideal_sndr_db(held, 29):.4f}")
    print(f"code_errors = {measure.code_errors(codes, held)}")
    print(f"power_mw = {power * 1e3:.5f}")
    print(f"hold_gain = {fit.gain:.5f}")
    print(f"sampling_delay_ps = {fit.delay * 1e12:.2f}")
    np.savetxt(folder / "record.txt", np.column_stack([held, codes]), fmt=["%.6e", "%d"], header="held_v code")


if __name__ == "__main__":
    main()
