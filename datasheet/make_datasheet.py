import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"
# a bench's folder from make sim or make model, or from a whole signoff run, whichever is newer
MODEL_RUNS = {"make model": ROOT / "build/signoff/virta.sim.model/spec/model/typ/model_results.npz",
              "signoff run": ROOT / "build/signoff/virta/spec/model/typ/model_results.npz"}
SIM_RUNS = {"make sim": ROOT / "build/signoff/virta.sim.converter/spec/converter/typ/record.txt",
            "signoff run": ROOT / "build/signoff/virta/spec/converter/typ/record.txt"}
CORNERS = ("typ", "slow", "fast")

# where each row's figure comes from, as the benches hold the cells
SOURCES = {
    "model_agreement": "model against the extracted slice",
    "trimmed_inl": "model",
    "inl_yield": "model",
    "model_sfdr": "model",
    "track_hold_thd": "schematic track-and-hold driving the extracted slices",
    "track_hold_block_thd": "schematic",
    "wake_time": "extracted slice, timed from the comparator array's own WAKE input",
    "encoder_bench": "RTL in Icarus",
    "encoder_reset": "RTL in Icarus",
    "encoder_setup_slack": "routed encoder",
    "encoder_hold_slack": "routed encoder",
    "encoder_route_violations": "routed encoder",
}


def required(path, hint):
    if not path.is_file():
        raise SystemExit(f"{path} is missing; {hint}")
    return path


def read_rows(name):
    with open(required(RESULTS / f"{name}_rows.csv", "make results collects it from a whole signoff run")) as stream:
        return list(csv.DictReader(stream))


def read_figures(name):
    found = {}
    with open(required(RESULTS / f"{name}_figures.csv", "make results collects it from a whole signoff run")) as stream:
        for row in csv.DictReader(stream):
            found[(row["bench"], row["where"], row["name"])] = float(row["value"])
    return found


def specs():
    """Every row of the configuration, locked or the project's own, in the order signoff lists them."""
    found = {}
    for path in (ROOT / "signoff/virta.limits.toml", ROOT / "signoff/virta.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            found[spec["name"]] = spec
    return found


def values(rows, name, corner):
    return [float(row["value"]) for row in rows if row["row"] == name and row["where"].split()[0].rstrip(",") == corner]


def figure(rows, spec, corner):
    """A row's figure at one corner, as signoff judges it: the worst sample, or its statistic."""
    found = values(rows, spec["name"], corner)
    if not found:
        return None
    if "min" in spec:
        return min(found)
    if "max" in spec and not spec.get("statistic"):
        return max(found)
    return found[0] if len(found) == 1 else max(found)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        return f"≥ {spec['min']:g}{unit}"
    if "max" in spec:
        return f"≤ {spec['max']:g}{unit}"
    return "none"


def cell(value, digits=4):
    return "not run" if value is None else f"{value:.{digits}g}"


def state(spec, pending, found):
    if all(value is None for value in found):
        return "not run"
    if spec.get("stretch"):
        return "stretch, gates nothing"
    if f"virta:spec:{spec['name']}" in pending:
        return "unmet, open in signoff/pending"
    return "met"


def results_table(rows, pending):
    lines = ["| Row | Limit | typ | slow | fast | Source | State |", "|---|---|---|---|---|---|---|"]
    for spec in specs().values():
        found = [figure(rows, spec, corner) for corner in CORNERS]
        # a corner outside the row's own list is left blank
        own = spec.get("corners", CORNERS)
        cells = " | ".join(cell(value) if corner in own else "" for corner, value in zip(CORNERS, found))
        source = SOURCES.get(spec["name"], "extracted slice")
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {cells} | {source} | {state(spec, pending, found)} |")
    return "\n".join(lines)


def at(figures, bench, corner, name, digits=4, scale=1.0):
    value = figures.get((bench, corner, name))
    return "not run" if value is None else f"{value * scale:.{digits}g}"


def wake_lead():
    """Each corner's required and shortest passing wake lead from the recorded sweeps, and the largest."""
    found = {}
    for corner in CORNERS:
        text = required(RESULTS / f"wake_lead_{corner}.txt", f"make wake-lead CORNER={corner} prints it").read_text()
        leads = dict(re.findall(r"(?m)^(required_lead_ns|shortest_passing_lead_ns|cpu_s) = (\S+)$", text))
        if len(leads) != 3:
            raise SystemExit(f"wake_lead_{corner}.txt lacks its required lead, shortest passing lead or CPU time")
        found[corner] = {name: float(value) for name, value in leads.items()}
    return found, max(entry["required_lead_ns"] for entry in found.values())


def newest(runs, hint):
    found = {name: path for name, path in runs.items() if path.is_file()}
    if not found:
        raise SystemExit(f"{' and '.join(map(str, runs.values()))} are missing; {hint}")
    return max(found.items(), key=lambda item: item[1].stat().st_mtime)


def main():
    model_run, model_path = newest(MODEL_RUNS, "make model CORNER=typ makes the first")
    sim_run, sim_path = newest(SIM_RUNS, "make sim CORNER=typ makes the first")
    rows, figures = read_rows("virta"), read_figures("virta")
    run = required(RESULTS / "run.txt", "make results writes it").read_text().strip()
    pending = (ROOT / "signoff/pending").read_text()
    model = np.load(model_path)
    transistor_codes = np.loadtxt(sim_path)[:, 1].astype(int)

    # plots
    plots.transfer(model["levels"], model["trimmed"], model["untrimmed"], ROOT / "doc/transfer.png",
                   f"model at typ, {model['trimmed'].shape[0]} mismatch instances ({model_run})")
    plots.spectra(model["trimmed_record"], transistor_codes, ROOT / "doc/spectra.png",
                  f"model at typ, 4096 points ({model_run})", f"transistors at typ, 64 points ({sim_run})")
    plots.offsets(model["before"], model["residual"], ROOT / "doc/offsets.png",
                  f"model at typ, {model['before'].shape[0]} instances of 31 comparators ({model_run})")
    sweep, lead = wake_lead()
    text = TEMPLATE.format(
        run=run,
        plot_runs=(f"`{sim_run}` and `{model_run}`" if sim_run != model_run
                   else "that run's converter and model benches"),
        results=results_table(rows, pending),
        power_typ=at(figures, "converter", "typ", "power_mw", 3),
        encoder_power=at(figures, "encoder_flow", "typ", "power_mw", 2),
        power_macro=macro_power(figures),
        tau_slow=at(figures, "regeneration", "slow", "regeneration_tau_ns", 3),
        sr_tau_slow=at(figures, "regeneration", "slow", "sr_latch_tau_ns", 3),
        band_slow=at(figures, "regeneration", "slow", "unresolved_band_uv", 2),
        share_slow=at(figures, "regeneration", "slow", "unresolved_share_at_encoder", 2),
        rate_slow=unresolved_rate(figures),
        setup=at(figures, "encoder_flow", "typ", "setup_slack_ns", 3),
        hold=at(figures, "encoder_flow", "typ", "hold_slack_ns", 3),
        margin_slow=at(figures, "converter", "slow", "therm_margin_ns", 3),
        lead=f"{lead:g} ns",
        sweep=sweep_table(sweep),
        trim=trim_table(rows, figures),
        model_table=model_table(figures),
        agreement=agreement_table(figures),
    )
    (ROOT / "doc/datasheet.md").write_text(text)


def macro_power(figures):
    parts = [figures.get(("converter", "typ", "power_mw")), figures.get(("encoder_flow", "typ", "power_mw"))]
    return "not run" if None in parts else f"{sum(parts):.3g}"


def unresolved_rate(figures):
    share = figures.get(("regeneration", "slow", "unresolved_share_at_encoder"))
    if share is None:
        return "not run"
    if share <= 0:
        return "none in the fitted range"
    years = 1 / (share * 50e6) / (365.25 * 24 * 3600)
    if years < 1:
        return f"about once in {float(f'{years * 365.25 * 24:.2g}'):,.4g} hours"
    return f"about once in {float(f'{years:.2g}'):,.0f} years"


def sweep_table(sweep):
    lines = ["| Corner | Required lead | Shortest passing lead | CPU of the sweep |", "|---|---|---|---|"]
    for corner, entry in sweep.items():
        lines.append(f"| {corner} | {entry['required_lead_ns']:g} ns | {entry['shortest_passing_lead_ns']:g} ns | "
                     f"{entry['cpu_s']:.0f} s |")
    return "\n".join(lines)


def trim_table(rows, figures):
    lines = ["| Figure | typ | slow | fast | Source |", "|---|---|---|---|---|"]
    entries = [
        ("offset sigma before trim, 10 seeds (mV)", "offset_sigma_untrimmed", "extracted slice"),
        ("residual offset after trim, worst of 10 seeds (mV)", "residual_offset", "extracted slice"),
        ("trim unit at 1.2 V and 27 C, mean of 10 seeds (mV)", "trim_unit_search", "extracted slice"),
        ("trim unit at the corner, mean of 10 seeds (mV)", "trim_unit_use", "extracted slice"),
    ]
    all_specs = specs()
    for label, name, source in entries:
        cells = " | ".join(cell(figure(rows, all_specs[name], corner), 3) for corner in CORNERS)
        lines.append(f"| {label} | {cells} | {source} |")
    model_entries = [
        ("best-fit INL before trim, worst of 10 instances (LSB)", "inl_untrimmed_lsb"),
        ("best-fit INL after trim, worst of 10 instances (LSB)", "inl_lsb"),
        ("instances within 0.5 LSB before trim, of 200 (%)", "inl_yield_untrimmed_pct"),
        ("instances within 0.5 LSB after trim, of 200 (%)", "inl_yield_pct"),
        ("SFDR before trim, worst of 10 instances (dB)", "sfdr_untrimmed_db"),
        ("SFDR after trim, worst of 10 instances (dB)", "sfdr_db"),
    ]
    for label, name in model_entries:
        cells = " | ".join(at(figures, "model", corner, name, 3) for corner in CORNERS)
        lines.append(f"| {label} | {cells} | model |")
    return "\n".join(lines)


def model_table(figures):
    lines = ["| Parameter | typ | slow | fast |", "|---|---|---|---|"]
    entries = [
        ("hold gain, track-and-hold driving the array", "hold_gain", 4, 1.0),
        ("sampling delay after the CLK edge's midpoint (ps)", "sampling_delay_ps", 3, 1.0),
        ("wake delay of the tail to 95 % (ns)", "wake_delay_ns", 3, 1.0),
        ("standby share of the tail current", "standby_share", 3, 1.0),
        ("offset sigma at 1.2 V and 27 C, 6 seeds (mV)", "offset_sigma_search_mv", 3, 1.0),
        ("offset sigma at the corner, 6 seeds (mV)", "offset_sigma_use_mv", 3, 1.0),
        ("unit finger sigma (%)", "unit_finger_sigma_pct", 3, 1.0),
        ("trim unit at 1.2 V and 27 C (mV)", "unit_search_mv", 4, 1.0),
        ("trim unit at the corner (mV)", "unit_use_mv", 4, 1.0),
    ]
    for label, name, digits, scale in entries:
        cells = " | ".join(at(figures, "model", corner, name, digits, scale) for corner in CORNERS)
        lines.append(f"| {label} | {cells} |")
    return "\n".join(lines)


def agreement_table(figures):
    lines = ["| Figure | typ | slow | fast |", "|---|---|---|---|"]
    entries = [
        ("SNDR of the transistors (dB)", "sndr_db"),
        ("SNDR of the model on the same record (dB)", "sndr_model_db"),
        ("ideal SNDR of the transistors' held samples (dB)", "ideal_sndr_db"),
        ("codes that differ between model and transistors, of 64", "model_code_differences"),
        ("hold gain, block run given to the model", "model_hold_gain"),
        ("hold gain fitted to the record itself, diagnostic", "hold_gain"),
        ("sampling delay, block run given to the model (ps)", "model_sampling_delay_ps"),
        ("sampling delay fitted to the record itself, diagnostic (ps)", "sampling_delay_ps"),
    ]
    for label, name in entries:
        cells = " | ".join(at(figures, "converter", corner, name, 4) for corner in CORNERS)
        lines.append(f"| {label} | {cells} |")
    return "\n".join(lines)


TEMPLATE = """<!-- written by datasheet/make_datasheet.py (make datasheet); edit the generator, not this file -->
# virta datasheet

virta is a 5-bit, 50 MS/s flash analog-to-digital converter hard macro on IHP SG13G2 at 1.2 V, for
the current-sense path of a motor-control microcontroller. A bootstrapped track-and-hold drives 31
comparators against taps of one resistor ladder, and an encoder corrects bubbles, registers the
thermometer as a Gray code and gives the registered binary code. Each comparator has a power-gated preamplifier and a 4-bit trim DAC, whose codes are found in
production at room temperature and held by the host.

Figures below name their source (model, schematic or extracted slice) and their run. The results
table comes from the {run}. The plots come from {plot_runs} at typ.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| sample rate | | 50 | | MS/s |
| differential full scale | | 0.6 | | V p-p |
| input common mode | | 0.15 | | V |
| input on either pin, absolute | 0 | | 0.3 | V |
| REFP, REFN | | 0.3, 0 | | V |
| REFP, REFN source impedance, each | | | 1 | ohm |
| IBIAS, drawn from the macro | | 10 | | uA |

One LSB is 18.75 mV. Comparator k trips at a differential input of (k - 16) LSB. The bootstrapped
switch's gate reaches the input plus VDD. The kit's sg13_lv models rate every terminal pair at 1.6 V,
so 0.33 V on a pin at 1.32 V takes the switch's gate past that rating.

The ladder draws about 0.375 mA through about 800 ohm, so the source impedance of REFP and REFN sets
the span of the thresholds. The figures below hold with each reference driven through 1 ohm or less,
as in the converter bench. A higher impedance compresses the thresholds. With each reference
driven through 10 ohm, the converter bench at slow with a full-scale input gave an SNDR of 30.50 dB,
against 31.61 dB through 1 ohm (scratch runs of commit 09a8303 with the bench's reference resistors
and level changed, 2026-12-22).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | core supply and ground |
| INP, INN | input | differential analog input |
| REFP, REFN | input | ladder references |
| IBIAS | input | bias current |
| CLK | input | sample clock, tracking while high |
| WAKE | input | preamplifier wake |
| LATCH | input | comparator decision |
| RST_N | input | active-low reset of the encoder's registers |
| TRIMk_0 to TRIMk_3 | input | trim code of comparator k, k = 1 to 31 |
| CODE0 to CODE4 | output | output code, registered on CLK rising, 1.5 periods after its sample |

## Timing

All three clocks come from the host with edges of about 100 ps. The encoder takes the thermometer
of the sample taken at a CLK fall on the next CLK fall, one period later, and registers its code on
the CLK rise after that. The latency from the sampling edge to the edge that registers CODE is
30 ns, 1.5 periods, and CODE changes only after CLK rises.

| Signal | Rises | Falls | Purpose |
|---|---|---|---|
| CLK | 0 ns | 10 ns | track while high, sample at the fall |
| WAKE | 8 ns | 16.5 ns | preamplifier tails at full current |
| LATCH | 13.5 ns | 17.5 ns | comparators decide at the rise |
| THERM, inside the macro | | 30 ns, at the next CLK fall | taken by the encoder as a Gray code |
| CODE | 40 ns, at the second CLK rise | | registered binary code of the sample taken at 10 ns |

The wake lead is the time from WAKE rising to LATCH rising, 5.5 ns in this timing. The required wake
lead is {lead}, the largest of the three corners below. At each corner it is the shortest lead at which
the threshold of slice 1 moves by less than 1 mV from its value at 5.5 ns with full-scale inputs of
alternating sign, there and at every longer lead. The sweep (`make wake-lead`, extracted slice, steps
of 0.25 ns, no mismatch) was run once outside CI on 2026-12-21, on the slice drawn before its
StrongARM was made faster, and is recorded in the design notes. It has not been run on the present
slice. Shorter leads also pass at some corners, but not at every lead above them.

{sweep}

![Tail currents against the WAKE edge at slow](wake_transient.png)

WAKE must stay high until the decision is made, 3 ns after LATCH rises. The latest thermometer change
at slow came {margin_slow} ns before the CLK fall that takes it, and the routed encoder meets setup
with {setup} ns and hold with {hold} ns of slack at the slow and fast Liberty corners with a 5 %
derate.

## Decisions near a threshold

Each comparator's StrongARM regenerates with a time constant of {tau_slow} ns at slow, and its SR
latch with {sr_tau_slow} ns, from slice 16 of the extracted slice in the regeneration bench. Every
input more than 10 uV from its threshold decides before LATCH falls, and the band still unresolved
then is {band_slow} uV either side, extrapolated from decision times measured down to 2 uV. The
encoder takes THERM 12.5 ns after LATCH falls. With inputs spread evenly over the range, the share
of conversions in which a THERM output is still unresolved at that edge is {share_slow} at slow,
{rate_slow} at 50 MS/s. The share takes the SR latch to start from the StrongARM's split and uses
slice 16 without mismatch for all 31 slices. An unresolved comparator reaches one Gray bit only, so
such a conversion stays within 1 LSB of its code.

## Trim procedure

The trim codes are found once in production, at 1.2 V and 27 C, and then hold across supply and
temperature. The search is virta/trim.py, the same code that the benches run.

1. Power the macro at 1.2 V and 27 C with its normal clocks and every trim code at 8.
2. For comparator k, hold the input at (k - 16) LSB plus 1 mV, half a trim step above its tap.
3. Set comparator k's code to the middle of its open range, 7 at first.
4. Convert. Comparator k fires if the code is k or more. If it fires, the code is kept as the top
   of the range, otherwise the range moves above it.
5. Repeat from step 3 until four halvings have settled one of the 16 codes. All 31 comparators
   can be searched at once, each with its own input level in turn.
6. Store the 31 codes in the host and drive them on the TRIM pins from then on.

A comparator that never fires is given code 15, and one that always fires code 0. The codes found at
1.2 V and 27 C leave the residual offsets below at the corners.

{trim}

## Power

| Part | typ | Source |
|---|---|---|
| analog blocks and reference, converter bench at 50 MS/s | {power_typ} mW | extracted slice, whole converter |
| encoder, stock flow's power report at 50 MHz | {encoder_power} mW | routed encoder, typical Liberty |
| macro, both together | {power_macro} mW | sum of the two |

The power row of the specification is judged on the converter bench, which holds the encoder as an
ideal logic model, so the encoder's share is added here from the flow.

## Results at every corner

A blank cell is a corner at which the row is not run. The encoder's rows are judged once, on the RTL
and on the routed encoder at the slow and fast Liberty corners, and are given under typ.

The converter bench's rows (sndr, model_agreement, function, power, hold_drift, therm_margin and
decision_errors) come from its 64-sample record at -0.5 dBFS, 0.566 V p-p, not at the full scale of
0.6 V p-p. track_hold_thd is taken at full scale. wake_time is timed on the tail current sources from
the comparator array's own WAKE input, so it leaves out the delay of the macro's WAKE buffer.

{results}

## Model

The real-number model (model/flash_adc_model.sv) takes its parameters from short block runs at the
same corner, made by the bench that uses it: the track-and-hold driving the real comparator array on
a sine, one slice at its tap for thresholds and trim weights at 1.2 V and 27 C and at the corner, six
seeded slices for the mismatch, and one slice waking from standby.

{model_table}

The converter bench runs the model on its own 64-sample record at -0.5 dBFS with parameters from its
own block runs, and compares the two.

{agreement}

## Noise

ngspice has no periodic noise analysis. The hold capacitors' kT/C noise is about 0.1 mV by
calculation. The comparator's input noise has not been estimated with `.noise`, so no noise figure is
given.

## Plots

![Transfer, INL and DNL before and after trim](transfer.png)

![Model and transistor spectra](spectra.png)

![Comparator thresholds before and after trim](offsets.png)

![The drawn comparator slice](comparator_layout.png)
"""


if __name__ == "__main__":
    main()
