import argparse
import csv
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import deck  # noqa: E402
from session import Session  # noqa: E402
from trim import TAP, Slice  # noqa: E402
from wake import tail_devices  # noqa: E402

DECK = deck.ROOT / "benches/sweeps/wake_lead.sp"
PERIOD = 20e-9
NOMINAL_LEAD = 5.5
FULL_SCALE = 0.3
CODE = 8
LIMIT = 1e-3
RESOLUTION = 25e-6
FIRST_GUESS, FIRST_WIDTH = -1e-3, 3e-3
WIDTH = 0.5e-3
WORKERS = 3
BLOCKS = 3
SPAN = 0.15
# the second period's decision is read from the SR latch after its LATCH has fallen
DECIDED_AT = PERIOD + 19.5e-9
HISTORIES = {"positive": FULL_SCALE, "negative": -FULL_SCALE}


class LeadSlice(Slice):
    decided_at = DECIDED_AT

    def set_history(self, lead, previous):
        self.session.command(f"alterparam lead={lead:g}n")
        self.session.command(f"alterparam previous={previous:g}")

    def threshold(self, code, guess, width):
        """The input above the ideal threshold at which the slice starts to fire, to RESOLUTION.

        The bracket guess +- width doubles outwards until the slice fires at its top and not at
        its bottom, and fails beyond SPAN.
        """
        low, high, step = guess - width, guess + width, 2 * width
        while self.fires(code, low):
            step *= 2
            low, high = low - step, low
            if low < -SPAN:
                raise RuntimeError(f"the threshold lies below {-SPAN * 1e3:g} mV")
        while not self.fires(code, high):
            step *= 2
            low, high = high, high + step
            if high > SPAN:
                raise RuntimeError(f"the threshold lies above {SPAN * 1e3:g} mV")
        while high - low > RESOLUTION:
            middle = (low + high) / 2
            low, high = (low, middle) if self.fires(code, middle) else (middle, high)
        return (low + high) / 2


def open_slice(folder, vdd, temp, saves=()):
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(folder / "sweep.log")
    params = {"tap_low": f"{TAP:.6g}", "tap_high": f"{31 * TAP:.6g}"}
    target = deck.compose(DECK, folder, params)
    lines = "".join(f".save {vector}\n" for vector in saves)
    target.write_text(re.sub(r"(?im)^\.end\s*$", lambda _: lines + ".end", target.read_text()))
    session.command(f"source {target}")
    return session, LeadSlice(session, vdd, temp)


def sweep(folder, vdd, temp, previous, leads):
    """Thresholds at each lead, longest first, each search starting from the two leads before it in the block."""
    session, slice_ = open_slice(folder, vdd, temp)
    found = []
    for lead in leads:
        slice_.set_history(lead, previous)
        if not found:
            value = slice_.threshold(CODE, FIRST_GUESS, FIRST_WIDTH)
        else:
            guess = found[-1] if len(found) < 2 else 2 * found[-1] - found[-2]
            value = slice_.threshold(CODE, guess, WIDTH)
        found.append(value)
    session.close()
    return found, resource.getrusage(resource.RUSAGE_SELF).ru_utime


def transient(folder, vdd, temp, netlist):
    """One run at the nominal lead after a positive full-scale period, with WAKE and the tail currents saved."""
    tails = tail_devices(netlist)
    probes = {net: [(sign, f"@n.xslice.{name}.nsg13_lv_pmos[ids]") for sign, name in devices] for net, devices in tails.items()}
    vectors = ["v(clk)", "v(wake)", "v(latch)"] + [probe for devices in probes.values() for _, probe in devices]
    session, slice_ = open_slice(folder, vdd, temp, vectors)
    slice_.set_history(NOMINAL_LEAD, FULL_SCALE)
    slice_.fires(CODE, 0.0)
    session.command(f"wrdata {folder / 'waves.txt'} {' '.join(vectors)}")
    session.close()

    time, columns = deck.columns(folder / "waves.txt")
    waves = dict(zip(vectors, columns))
    # the signed sums of tail_a and tail_b came out of opposite sign at slow, so magnitudes are kept
    tail = {net: np.abs(sum(sign * waves[probe] for sign, probe in devices)) for net, devices in probes.items()}
    with open(folder / "wake_transient.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_ns", "clk_v", "wake_v", "latch_v", *(f"{net}_ua" for net in tail)])
        for i in range(time.size):
            row = [time[i] * 1e9, waves["v(clk)"][i], waves["v(wake)"][i], waves["v(latch)"][i]]
            writer.writerow([f"{value:.6g}" for value in row + [tail[net][i] * 1e6 for net in tail]])
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime


def passes(move):
    return np.max(np.abs(move)) < LIMIT


def required_lead(leads, moves):
    """The shortest lead from which on, up to the nominal, every move is under LIMIT, or None."""
    required = None
    for lead, move in sorted(zip(leads, moves), reverse=True):
        if not passes(move):
            break
        required = lead
    return required


def shortest_passing_lead(leads, moves):
    """The shortest lead whose own moves are under LIMIT, whatever the leads above it give."""
    return min(lead for lead, move in zip(leads, moves) if passes(move))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shortest", type=float, default=0.5, metavar="NS")
    parser.add_argument("--step", type=float, default=0.25, metavar="NS")
    parser.add_argument("--no-transient", action="store_true")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    count = int(round((NOMINAL_LEAD - args.shortest) / args.step)) + 1
    leads = [round(NOMINAL_LEAD - i * args.step, 3) for i in range(count)]

    # blocks of leads for each history, and the transient, on three workers
    # each task gets a fresh process, since libngspice holds one circuit for the whole process.
    blocks = [list(block) for block in np.array_split(leads, min(BLOCKS, len(leads)))]
    context = get_context("spawn")
    with ProcessPoolExecutor(max_workers=WORKERS, mp_context=context, max_tasks_per_child=1) as pool:
        runs = {
            (name, i): pool.submit(sweep, folder / f"{name}{i}", vdd, temp, previous, block)
            for name, previous in HISTORIES.items()
            for i, block in enumerate(blocks)
        }
        if not args.no_transient:
            waves = pool.submit(transient, folder / "transient", vdd, temp, os.environ["SIGNOFF_NETLIST"])
        thresholds = {name: np.concatenate([runs[name, i].result()[0] for i in range(len(blocks))]) for name in HISTORIES}
        cpu = {name: sum(runs[name, i].result()[1] for i in range(len(blocks))) for name in HISTORIES}
        if not args.no_transient:
            cpu["transient"] = waves.result()

    # moves against the nominal lead under the same history
    moves = {name: values - values[0] for name, values in thresholds.items()}
    ideal = (TAP - 31 * TAP) * 1e3
    print(f"slice 1 at code {CODE}, thresholds above the ideal {ideal:g} mV after a full-scale period of +-{FULL_SCALE * 1e3:g} mV")
    print(f"{'lead_ns':>8} {'after_positive_mv':>18} {'after_negative_mv':>18} {'move_positive_mv':>17} {'move_negative_mv':>17}")
    for i, lead in enumerate(leads):
        print(f"{lead:8.2f} {thresholds['positive'][i] * 1e3:18.3f} {thresholds['negative'][i] * 1e3:18.3f}"
              f" {moves['positive'][i] * 1e3:17.3f} {moves['negative'][i] * 1e3:17.3f}")

    pairs = list(zip(moves["positive"], moves["negative"]))
    required = required_lead(leads, pairs)
    shortest = shortest_passing_lead(leads, pairs)
    worst = max(np.max(np.abs(values)) for values in moves.values())
    print(f"largest_move_mv = {worst * 1e3:.4f}")
    if required is None:
        raise RuntimeError("the nominal lead itself does not meet the limit")
    if required == leads[-1]:
        print(f"every swept lead keeps every move under {LIMIT * 1e3:g} mV, so the required lead is {required:g} ns or less")
    if shortest < required:
        failing = [f"{lead:g}" for lead, move in zip(leads, pairs) if lead > shortest and not passes(move)]
        print(f"leads from {shortest:g} ns pass too, except {', '.join(failing)} ns")
    print(f"required_lead_ns = {required:g}")
    print(f"shortest_passing_lead_ns = {shortest:g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    main()
