import multiprocessing
import os
import re
import resource
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import deck
import trim as slice_bench
import wake as wake_bench
from virta import measure, model

PERIOD = 20e-9
FIN = 29 / 64 * 50e6
AMPLITUDE = 0.3 * 10 ** (-0.5 / 20)
INPUT_PHASE = 0.1
HELD_BEFORE_LATCH = 50e-12
HOLD_SETTLING = 2
HOLD_SAMPLES = 10
SEARCH = (1.2, 27.0)
UNIT_GUESS = 1.2e-3
RESOLUTION = 50e-6
# slices at both ends and the middle of the ladder; the others are interpolated
SLICES = (1, 16, 31)
STANDBY = 200e-9
WAKE_WINDOW = 8e-9
ACTIVE_FROM, ACTIVE_TO = 30e-9, 40e-9


def ladder_profile(values):
    """A value for each of the 31 comparators, linear between slices 1, 16 and 31."""
    return np.interp(np.arange(1, model.COMPARATORS + 1), SLICES, values)


def mismatch_header(header, seed, folder):
    """A copy of the corner's header with the kit's mismatch sections and the given seed."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?m)^(\.lib\s+\S+\s+(?:mos|res|cap)_\w+?)\s*$", r"\1_mismatch", text)
    if count == 0:
        raise ValueError(f"{header} names no MOS, resistor or capacitor section")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise ValueError(f"{header} sets no seed")
    target = Path(folder) / f"header_seed{seed}.spice"
    target.write_text(text)
    return str(target)


def guess(code, offset=0.0, unit=UNIT_GUESS):
    return offset - (2 * code - 15) * unit


def slice_job(folder, number, conditions, codes, seed=None):
    """Thresholds of one slice at each condition and code, in one ngspice session.

    Runs in a process of its own, since ngspice's shared library holds one circuit.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = mismatch_header(os.environ["SIGNOFF_HEADER"], seed, folder) if seed else None
    vdd, temp = conditions[0]
    session, comparator = slice_bench.open_slice(folder, number, vdd, temp, "slice.log", header=header)
    found = {}
    for vdd, temp in conditions:
        comparator.set_conditions(vdd, temp)
        offset, width = 0.0, 3 * UNIT_GUESS
        for code in codes:
            value = comparator.threshold(code, guess(code, offset), width, RESOLUTION)
            found[(vdd, temp, code)] = value
            offset, width = value + (2 * code - 15) * UNIT_GUESS, 2 * UNIT_GUESS
    session.close()
    return found, resource.getrusage(resource.RUSAGE_SELF).ru_utime


def run_slices(jobs, workers):
    """Run slice jobs side by side, one ngspice session a process."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(workers, mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(slice_job, *job) for job in jobs]
        results = [future.result() for future in futures]
    return [found for found, _ in results], sum(seconds for _, seconds in results)


def hold_run(folder):
    """Hold gain, sampling delay and offset of the track-and-hold driving the comparator array."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {"settling": HOLD_SETTLING, "samples": HOLD_SAMPLES, "amplitude": AMPLITUDE}
    text = deck.run(deck.compose(deck.ROOT / "benches/track_hold.sp", folder, params), folder)
    deck.check_temperature(text, float(os.environ["SIGNOFF_TEMP"]))
    waves = deck.raw(folder / "track_hold.raw")
    time = waves["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    latch = measure.crossings(time, waves["v(latch_buffered)"], vdd / 2, rising=True)
    latch = latch[latch > HOLD_SETTLING * PERIOD]
    if latch.size != HOLD_SAMPLES:
        raise ValueError(f"{latch.size} LATCH rises in the held periods, not {HOLD_SAMPLES}")
    held = np.interp(latch - HELD_BEFORE_LATCH, time, waves["v(holdp)"] - waves["v(holdn)"])
    nominal = np.arange(HOLD_SAMPLES) * PERIOD + INPUT_PHASE / (2 * np.pi * FIN)
    return measure.fit_hold(held, nominal, FIN, AMPLITUDE)


def pair_sources(netlist):
    """For each input pair, its PMOS current sources from VDD with their gates on VBP, as (sign, name).

    The switched tail feeds the pair's source through the WAKE switch, and the standby device
    feeds it directly, so both count. Names are read from the simulated netlist.
    """
    found = wake_bench.tail_devices(netlist, ("tail_a", "source_a", "tail_b", "source_b"))
    return {pair: found[f"tail_{pair}"] + found[f"source_{pair}"] for pair in ("a", "b")}


def wake_run(folder):
    """Wake delay and standby share of one slice's tails, from its first and second wake."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tails = {pair: [(sign, f"@n.xslice.{name}.nsg13_lv_pmos[ids]") for sign, name in devices]
             for pair, devices in pair_sources(os.environ["SIGNOFF_NETLIST"]).items()}
    saves = "".join(f".save {probe}\n" for devices in tails.values() for _, probe in devices)
    control = saves + f""".save v(wake)
.control
set filetype=binary
alterparam hold=1
alterparam standby=0
reset
tran 0.2n 45n 0 0.2n
write active.raw
alterparam hold=0
alterparam standby={STANDBY:g}
reset
tran 0.2n {STANDBY + 2 * PERIOD:g} 0 0.2n
write wake.raw
quit
.endc
"""
    target = deck.compose(deck.ROOT / "benches/slice_wake.sp", folder)
    target.write_text(re.sub(r"(?im)^\.end\s*$", lambda _: control + ".end", target.read_text()))
    deck.check_temperature(deck.run(target, folder), float(os.environ["SIGNOFF_TEMP"]))

    active_waves, waves = deck.raw(folder / "active.raw"), deck.raw(folder / "wake.raw")
    time = waves["time"]
    edges = measure.crossings(time, waves["v(wake)"], float(os.environ["SIGNOFF_VDD"]) / 2, rising=True)
    if edges.size != 2:
        raise ValueError(f"{edges.size} WAKE rises, not 2")
    delays, shares = [], []
    active_currents = wake_bench.currents(active_waves, tails)
    for pair, current in wake_bench.currents(waves, tails).items():
        active = measure.window_mean(active_waves["time"], active_currents[pair], ACTIVE_FROM, ACTIVE_TO)
        standby = measure.window_mean(time, current, STANDBY - 50e-9, STANDBY - 5e-9)
        shares.append(standby / active)
        delays += [measure.settle_time(time, current, active, edge, edge + WAKE_WINDOW) for edge in edges]
    return max(delays), float(np.mean(shares))


def agreement_model(folder):
    """The model converter for the converter's own record: thresholds at trim code 8 from slices
    1, 16 and 31, and hold and wake parameters from their block runs, all at the corner."""
    folder = Path(folder)
    corner = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    jobs = [(folder / f"slice{k}", k, [corner], (model.DEFAULT_CODE,)) for k in SLICES]
    # one run at a time, beside the record's two pieces
    hold = hold_run(folder / "hold")
    slices, _ = run_slices(jobs, 1)
    wake_delay, standby_share = wake_run(folder / "wake")
    thresholds = ladder_profile([found[(*corner, model.DEFAULT_CODE)] for found in slices])
    # the model's default DAC is binary with a 1 mV unit, so its code-8 correction is added back
    offsets = thresholds + model.correction(model.DEFAULT_CODE, model.binary_weights())
    converter = model.Converter(offsets, hold_gain=hold.gain, sampling_delay=hold.delay, hold_offset=hold.offset,
                                wake_delay=wake_delay, standby_share=standby_share)
    return converter, hold
