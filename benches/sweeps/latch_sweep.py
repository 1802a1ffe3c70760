import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import deck  # noqa: E402
from converter import read_piece  # noqa: E402
from virta.measure import code_errors  # noqa: E402

LATCHES = (13.5, 14.0, 14.5, 15.0, 15.5, 16.0)
SAMPLES = 5
WORKERS = 2
# the routed encoder's power at 50 MHz from the flow's report, which the converter's d_cosim model lacks
ENCODER_MW = 0.114
POWER_TARGET_MW = 1.9
GAIN_FIGURES = ("wrong_decisions", "preamp_min_mv", "preamp_gain_mv")
CORNERS = ("typ", "slow", "fast")
ROW = re.compile(r"^latch_ns (\S+) (.*)$")


def step(folder, latch):
    """slice_step's figures with LATCH at latch ns and WAKE falling 3 ns after it."""
    folder.mkdir(parents=True, exist_ok=True)
    found = deck.measures(deck.run(deck.compose(deck.ROOT / "benches/slice_step.sp", folder, {"latch_at": f"{latch:g}n"}), folder))
    missing = [name for name in GAIN_FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"slice_step with LATCH at {latch:g} ns printed no {', '.join(missing)}; see {folder}")
    return {name: found[name] for name in GAIN_FIGURES}


def short_run(folder, latch, vdd):
    """Power, code errors and THERM margin of a short converter run with LATCH at latch ns."""
    folder.mkdir(parents=True, exist_ok=True)
    params = {"first_index": 0, "samples": SAMPLES, "latch_at": f"{latch:g}n"}
    found = deck.measures(deck.run(deck.compose(deck.ROOT / "benches/converter.sp", folder, params), folder))
    if "supply_current" not in found or "reference_current" not in found:
        raise RuntimeError(f"the converter run with LATCH at {latch:g} ns measured no supply; see {folder}")
    held, codes, _, margin, _ = read_piece(folder, SAMPLES, vdd)
    return {
        "power_mw": (-found["supply_current"] * vdd - found["reference_current"] * 0.3) * 1e3,
        "code_errors": code_errors(codes, held),
        "therm_margin_ns": margin * 1e9,
    }


def print_row(latch, figures):
    print(f"latch_ns {latch:g} " + " ".join(f"{name}={value:.6g}" for name, value in figures.items()))


def read_rows(path):
    """{latch: {figure: value}} from the rows that a sweep printed into its log."""
    rows = {}
    for line in Path(path).read_text().split("\n"):
        if match := ROW.match(line):
            values = dict(pair.split("=") for pair in match[2].split())
            rows[float(match[1])] = {name: float(value) for name, value in values.items()}
    if not rows:
        raise ValueError(f"{path} holds no sweep rows")
    return rows


def table(folder):
    """The sweep's table in markdown, from the gain logs of each corner and the power log at typ."""
    gains = {corner: read_rows(Path(folder) / f"gain_{corner}.txt") for corner in CORNERS}
    power = read_rows(Path(folder) / "power_typ.txt")
    lines = ["| LATCH | preamp_gain_mv, typ | slow | fast | wrong decisions, all corners | power_mw, typ | with the encoder | code errors, typ |",
             "|---|---|---|---|---|---|---|---|"]
    for latch in LATCHES:
        for corner in CORNERS:
            if latch not in gains[corner]:
                raise ValueError(f"the gain sweep at {corner} has no row for LATCH at {latch:g} ns")
        if latch not in power:
            raise ValueError(f"the power sweep has no row for LATCH at {latch:g} ns")
        wrong = sum(gains[corner][latch]["wrong_decisions"] for corner in CORNERS)
        total = power[latch]["power_mw"] + ENCODER_MW
        lines.append(f"| {latch:.1f} ns | " + " | ".join(f"{gains[corner][latch]['preamp_gain_mv']:.2f}" for corner in CORNERS)
                     + f" | {wrong:.0f} | {power[latch]['power_mw']:.3f} | {total:.3f} | {power[latch]['code_errors']:.0f} |")
    allowed = [latch for latch in LATCHES if power[latch]["power_mw"] + ENCODER_MW <= POWER_TARGET_MW]
    lines.append("")
    lines.append(f"latest LATCH within {POWER_TARGET_MW} mW with the encoder: "
                 + (f"{max(allowed):g} ns" if allowed else "none of the swept edges"))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("job", choices=["gain", "power", "table"])
    parser.add_argument("--folder", type=Path, help="for table: the folder of the sweeps' logs")
    args = parser.parse_args()
    if args.job == "table":
        print(table(args.folder))
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # two ngspice processes at a time
    with ThreadPoolExecutor(WORKERS) as pool:
        if args.job == "gain":
            results = list(pool.map(lambda latch: step(folder / f"latch_{latch:g}", latch), LATCHES))
        else:
            results = list(pool.map(lambda latch: short_run(folder / f"latch_{latch:g}", latch, vdd), LATCHES))
    for latch, figures in zip(LATCHES, results):
        print_row(latch, figures)
    if args.job == "gain":
        print(f"worst_gain_mv = {min(result['preamp_gain_mv'] for result in results):.4f}")
        print(f"wrong_decisions = {sum(result['wrong_decisions'] for result in results):.0f}")
    else:
        print(f"power_at_default_mw = {results[0]['power_mw']:.5f}")
        print(f"power_slope_mw_per_ns = {np.polyfit(LATCHES, [result['power_mw'] for result in results], 1)[0]:.5f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
