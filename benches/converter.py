import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import deck  # noqa: E402
from characterise import AMPLITUDE, FIN, HELD_BEFORE_LATCH, INPUT_PHASE, PERIOD  # noqa: E402
from virta import measure, model  # noqa: E402

SETTLING = 3
RECORD = 64
# a sample's code is registered at the CLK rise two periods after its own and read 10 ns later
CODE_PERIODS = 2
CODE_AT = 10e-9
DRIFT_FROM = 0.6e-9
THERMOMETER = 31


def edge_in_each(edges, periods):
    """The one edge that falls inside each of the given periods."""
    found = []
    for period in periods:
        inside = edges[(edges >= period * PERIOD) & (edges < (period + 1) * PERIOD)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} edges in period {period}, not one")
        found.append(inside[0])
    return np.array(found)


def read_piece(folder, count, vdd):
    """Held samples, codes, hold drifts, thermometer margin and comparator decisions of one piece of the record."""
    waves = deck.raw(folder / "converter.raw")
    time = waves["time"]
    held_wave = waves["v(xadc.holdp)"] - waves["v(xadc.holdn)"]
    periods = SETTLING + np.arange(count)

    sampling = edge_in_each(measure.crossings(time, waves["v(xadc.clk_buffered)"], vdd / 2, rising=False), periods)
    latch_rises = measure.crossings(time, waves["v(xadc.latch_buffered)"], vdd / 2, rising=True)
    latch = edge_in_each(latch_rises, periods)

    code_times = (periods + CODE_PERIODS) * PERIOD + CODE_AT
    if code_times[-1] > time[-1]:
        raise ValueError(f"{folder} ends at {time[-1]:.4g} s, before the last code")
    bits = [waves[f"v(code{bit})"] for bit in range(5)]
    codes = deck.codes(code_times, time, bits, vdd)
    held = np.interp(latch - HELD_BEFORE_LATCH, time, held_wave)
    drift = measure.hold_drift(time, held_wave, sampling + DRIFT_FROM, latch)

    # only the decisions of the record's own periods count, up to the run's end
    later = latch_rises[latch_rises > latch[-1]]
    window_end = later[0] if later.size else time[-1]
    changes = []
    for k in range(1, THERMOMETER + 1):
        found = measure.crossings(time, waves[f"v(xadc.therm{k})"], vdd / 2)
        changes.append(found[(found >= latch[0]) & (found <= window_end)])
    margin = measure.therm_margin(time, waves["v(xadc.clk_buffered)"], vdd / 2, np.concatenate(changes), latch)

    # each comparator's decision where the encoder takes it
    therms = [waves[f"v(xadc.therm{k})"] for k in range(1, THERMOMETER + 1)]
    decisions = measure.captured_decisions(time, waves["v(xadc.clk_buffered)"], therms, sampling, vdd / 2)
    return held, codes, drift, margin, decisions


def run_piece(folder, first, count):
    folder.mkdir(exist_ok=True)
    params = {"first_index": first, "samples": count}
    text = deck.run(deck.compose(deck.ROOT / "benches/converter.sp", folder, params), folder)
    return deck.measures(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=RECORD, help="a shorter run, with no figure of the whole record")
    parser.add_argument("--pieces", type=int, default=2, help="independent runs side by side, each with its own settling")
    args = parser.parse_args()
    if not 1 <= args.pieces <= args.samples:
        parser.error("pieces must lie between 1 and the sample count")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    bounds = np.linspace(0, args.samples, args.pieces + 1).round().astype(int)
    pieces = [(folder / f"piece{i + 1}", int(first), int(last - first)) for i, (first, last) in enumerate(zip(bounds, bounds[1:]))]
    # the block runs for the model go side by side with the record
    with ThreadPoolExecutor(len(pieces) + 1) as pool:
        blocks = pool.submit(characterise.agreement_model, folder / "blocks") if args.samples == RECORD else None
        found = list(pool.map(lambda piece: run_piece(*piece), pieces))
        agreement = blocks and blocks.result()
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    results = [read_piece(path, count, vdd) for path, _, count in pieces]
    held = np.concatenate([result[0] for result in results])
    codes = np.concatenate([result[1] for result in results])
    weights = np.array([count for _, _, count in pieces]) / args.samples
    supply = sum(weight * values["supply_current"] for weight, values in zip(weights, found))
    reference = sum(weight * values["reference_current"] for weight, values in zip(weights, found))
    power = -supply * vdd - reference * 0.3

    print(f"code_errors = {measure.code_errors(codes, held)}")
    decisions = np.concatenate([result[4] for result in results])
    print(f"decision_errors = {measure.decision_errors(decisions, held)}")
    print(f"comparators_judged = {measure.judged_comparators(held)}")
    print(f"power_mw = {power * 1e3:.5f}")
    print(f"hold_drift_mv = {max(result[2] for result in results) * 1e3:.4f}")
    print(f"therm_margin_ns = {min(result[3] for result in results) * 1e9:.4f}")
    np.savetxt(folder / "record.txt", np.column_stack([held, codes]), fmt=["%.6e", "%d"], header="held_v code")
    if args.samples != RECORD:
        return

    nominal = np.arange(RECORD) * PERIOD + INPUT_PHASE / (2 * np.pi * FIN)
    fit = measure.fit_hold(held, nominal, FIN, AMPLITUDE)
    print(f"sndr_db = {measure.sndr_db(codes, 29):.4f}")
    print(f"ideal_sndr_db = {measure.ideal_sndr_db(held, 29):.4f}")
    print(f"hold_gain = {fit.gain:.5f}")
    print(f"sampling_delay_ps = {fit.delay * 1e12:.2f}")

    # the model on the same record, with parameters from the block runs alone
    converter, hold = agreement
    record = model.Model(folder / "model").run([("parameters", converter), ("sine", RECORD, AMPLITUDE, FIN, INPUT_PHASE)])[0]
    sndr_model = measure.sndr_db(record.codes, 29)
    print(f"model_hold_gain = {hold.gain:.5f}")
    print(f"model_sampling_delay_ps = {hold.delay * 1e12:.2f}")
    print(f"sndr_model_db = {sndr_model:.4f}")
    print(f"model_code_differences = {int(np.count_nonzero(record.codes != codes))}")
    print(f"sndr_gap_db = {abs(sndr_model - measure.sndr_db(codes, 29)):.4f}")


if __name__ == "__main__":
    main()
