import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from converter import edge_in_each  # noqa: E402
from virta import measure  # noqa: E402

SETTLING = 3
RECORD = 64
CYCLES = 29
THERMOMETER = 31
# a comparator near its threshold integrates the held input until LATCH, so every instant from
# here to the LATCH rise is judged
FIRST = 2e-9
STEP = 0.25e-9
SAMPLED = 0.5e-9


def read_piece(folder, count, vdd):
    """Held waveform, sampling edges, LATCH rises and captured decisions of one piece of the record."""
    waves = deck.raw(folder / "track_hold.raw")
    time = waves["time"]
    held = waves["v(holdp)"] - waves["v(holdn)"]
    common = (waves["v(holdp)"] + waves["v(holdn)"]) / 2
    periods = SETTLING + np.arange(count)
    sampling = edge_in_each(measure.crossings(time, waves["v(clk_buffered)"], vdd / 2, rising=False), periods)
    latch = edge_in_each(measure.crossings(time, waves["v(latch_buffered)"], vdd / 2, rising=True), periods)
    therms = [waves[f"v(therm{k})"] for k in range(1, THERMOMETER + 1)]
    decisions = measure.captured_decisions(time, waves["v(clk_buffered)"], therms, sampling, vdd / 2)
    return time, held, common, sampling, latch, decisions


def run_piece(folder, first, count):
    folder.mkdir(exist_ok=True)
    params = {"first_index": first, "samples": count, "settling": SETTLING}
    text = deck.run(deck.compose(deck.ROOT / "benches/track_hold.sp", folder, params), folder)
    deck.check_temperature(text, float(os.environ["SIGNOFF_TEMP"]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pieces", type=int, default=2, help="independent runs side by side, each with its own settling")
    args = parser.parse_args()
    if not 1 <= args.pieces <= RECORD:
        parser.error(f"pieces must lie between 1 and {RECORD}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    bounds = np.linspace(0, RECORD, args.pieces + 1).round().astype(int)
    pieces = [(folder / f"piece{i + 1}", int(first), int(last - first)) for i, (first, last) in enumerate(zip(bounds, bounds[1:]))]
    with ThreadPoolExecutor(len(pieces)) as pool:
        list(pool.map(lambda piece: run_piece(*piece), pieces))
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    # instants are offsets from each sampling edge, so the pieces join sample by sample
    found = [read_piece(path, count, vdd) for path, _, count in pieces]
    shortest = min(float(np.min(latch - sampling)) for _, _, _, sampling, latch, _ in found)
    offsets = np.concatenate([[SAMPLED], np.arange(FIRST, shortest, STEP)])
    held = np.hstack([np.vstack([measure.held_at(time, wave, sampling, offsets), measure.held_at(time, wave, latch, [0.0])])
                      for time, wave, _, sampling, latch, _ in found])
    common = np.hstack([np.vstack([measure.held_at(time, wave, sampling, [SAMPLED]), measure.held_at(time, wave, latch, [0.0])])
                        for time, _, wave, sampling, latch, _ in found])
    decisions = np.vstack([piece[5] for piece in found])
    latch_offset = float(np.mean(np.concatenate([latch - sampling for _, _, _, sampling, latch, _ in found])))
    instants = np.append(offsets, latch_offset)

    thd = np.array([measure.thd_dbc(row, CYCLES, harmonics=9) for row in held])
    judged = instants >= FIRST
    worst = int(np.flatnonzero(judged)[np.argmax(thd[judged])])
    disagreements = measure.decision_disagreements(held, decisions)
    best = int(np.argmin(disagreements))

    print(f"thd_dbc = {thd[worst]:.2f}")
    print(f"thd_worst_at_ns = {instants[worst] * 1e9:.3f}")
    print(f"thd_sampled_dbc = {thd[0]:.2f}")
    print(f"thd_latch_dbc = {thd[-1]:.2f}")
    print(f"decision_instant_ns = {instants[best] * 1e9:.3f}")
    print(f"decision_disagreements = {disagreements[best]}")
    print(f"hold_move_mv = {np.max(np.abs(held[-1] - held[0])) * 1e3:.3f}")
    print(f"common_drop_mv = {np.mean(common[0] - common[1]) * 1e3:.3f}")
    for instant, value, count in zip(instants, thd, disagreements):
        print(f"# at {instant * 1e9:6.3f} ns: THD {value:7.2f} dBc, {count} decisions disagree")


if __name__ == "__main__":
    main()
