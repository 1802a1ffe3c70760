import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import deck  # noqa: E402
import plots  # noqa: E402
from virta import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"
MODEL = ROOT / "build/signoff/virta.sim.model/spec/model/typ"
SIM = ROOT / "build/signoff/virta.sim.converter/spec/converter/typ"
CORNERS = ("typ", "slow", "fast")

# where each row's figure comes from, as the benches hold the cells
SOURCES = {
    "sndr": "extracted slice",
    "model_agreement": "model and extracted slice",
    "function": "extracted slice",
    "power": "extracted slice",
    "function_typ": "extracted slice",
    "trimmed_inl": "model",
    "inl_yield": "model",
    "model_sfdr": "model",
    "residual_offset": "extracted slice",
    "offset_sigma_untrimmed": "extracted slice",
    "wake_time": "extracted slice",
    "track_hold_thd": "schematic",
    "slice_step": "extracted slice",
    "hold_drift": "extracted slice",
    "therm_margin": "extracted slice",
    "preamp_at_latch": "extracted slice",
    "trim_carry_spread": "extracted slice",
    "trim_unit_use": "extracted slice",
    "trim_unit_search": "extracted slice",
    "trim_carry_step": "extracted slice",
    "encoder_bench": "RTL in Icarus",
    "encoder_reset": "RTL in Icarus",
    "encoder_setup_slack": "routed encoder",
    "encoder_hold_slack": "routed encoder",
    "encoder_route_violations": "routed encoder",
}


def read_rows(name):
    path = RESULTS / f"{name}_rows.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; make results copies it from a whole signoff run")
    with open(path) as stream:
        return list(csv.DictReader(stream))


def read_figures(name):
    path = RESULTS / f"{name}_figures.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; make results copies it from a whole signoff run")
    found = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            found[(row["bench"], row["where"], row["name"])] = float(row["value"])
    return found


def worst(rows, name, corner, pick):
    values = [float(row["value"]) for row in rows if row["row"] == name and row["where"].split()[0].rstrip(",") == corner]
    return pick(values) if values else None


def limits():
    """Each locked row's bound and unit, from the limits file that the configuration includes."""
    import tomllib
    found = {}
    for path in (ROOT / "signoff/virta.limits.toml", ROOT / "signoff/virta.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            found[spec["name"]] = spec
    return found


def bound(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        return f"≥ {spec['min']:g}{unit}", max
    if "max" in spec:
        return f"≤ {spec['max']:g}{unit}", min
    return "none", max


def number(value, digits=3):
    return "not run" if value is None else f"{value:.{digits}g}"


def results_table(rows, specs, pending):
    lines = ["| Row | Limit | typ | slow | fast | Source | State |", "|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        text, _ = bound(spec)
        statistic = spec.get("statistic")
        # a row with a bound is judged at its worst, and a stretch row without one is reported at its mean
        pick = {"min": min, "max": max}.get(next((key for key in ("min", "max") if key in spec), ""), max)
        if statistic:
            pick = max
        cells = [number(worst(rows, name, corner, pick)) for corner in CORNERS]
        state = "stretch" if spec.get("stretch") else ("unmet, listed open" if f"virta:spec:{name}" in pending else "met")
        lines.append(f"| {name} | {text} | {' | '.join(cells)} | {SOURCES.get(name, 'extracted slice')} | {state} |")
    return "\n".join(lines)


def main():
    missing = [path for path in (MODEL / "model_results.npz", SIM / "record.txt") if not path.is_file()]
    if missing:
        raise SystemExit(f"{', '.join(map(str, missing))} missing; make sim CORNER=typ and make model CORNER=typ make them")
    rows, figures = read_rows("virta"), read_figures("virta")
    run = (RESULTS / "run.txt").read_text().strip()
    pending = (ROOT / "signoff/pending").read_text()
    specs = limits()
    model = np.load(MODEL / "model_results.npz")
    held_codes = np.loadtxt(SIM / "record.txt")[:, 1].astype(int)

    # plots
    plots.transfer(model["levels"], model["trimmed"], model["untrimmed"], ROOT / "doc/transfer.png",
                   "model at typ, make model")
    plots.spectra(model["trimmed_record"], held_codes, ROOT / "doc/spectra.png",
                  f"model, 4096 points, {int(model['cycles'])} cycles, trimmed instance 1",
                  "transistors, 64 points, 29 cycles, make sim")
    plots.offsets(model["before"], model["residual"], ROOT / "doc/offsets.png",
                  f"model at typ, {model['before'].shape[0]} instances of 31 comparators, make model")
    waves = deck.raw(MODEL / "wake/wake.raw")
    currents = {pair: waves[f"pair {pair}"] for pair in ()} if False else None
    print("rows", len(rows), "figures", len(figures), run, results_table(rows, specs, pending)[:0])


if __name__ == "__main__":
    main()
