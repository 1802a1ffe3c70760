import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from virta import measure  # noqa: E402

SLICES = 31
TAIL_NETS = ("tail_a", "tail_b")
ACTIVE_FROM, ACTIVE_TO = 46e-9, 56e-9
FIRST_WAKE_AFTER = 1e-6
LAST_WAKE_AFTER = 1380e-9
EARLIER_WAKE_AFTER = 1280e-9
# the settling window must end before WAKE falls 8.5 ns after its rise
SETTLE_WINDOW = 8e-9
VBP_BEFORE, VBP_AFTER = 0.2e-9, 4e-9


def subcircuit(netlist, name):
    """The device lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text)
    if not found:
        raise ValueError(f"{netlist} has no subcircuit {name}")
    return [line.split() for line in found[1].split("\n") if line.strip() and not line.startswith("*")]


def tail_devices(netlist, nets=TAIL_NETS):
    """The comparator's devices feeding each net, as (sign, name): PMOS from VDD with the gate on VBP.

    The names are read from the netlist that is simulated, since an extracted slice numbers
    its devices anew and may list a finger with its drain and source the other way round.
    The sign turns each device's drain current into the current flowing into the tail net.
    """
    tails = {net: [] for net in nets}
    for fields in subcircuit(netlist, "comparator"):
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() == "sg13_lv_pmos":
            drain, gate, source = (field.lower() for field in fields[1:4])
            if gate != "vbp" or "vdd" not in (drain, source):
                continue
            if drain in tails:
                tails[drain].append((1, fields[0].lower()))
            elif source in tails:
                tails[source].append((-1, fields[0].lower()))
    for net, devices in tails.items():
        if not devices:
            raise ValueError(f"{netlist} has no PMOS from VDD to {net} with its gate on VBP in the comparator")
    return tails


def probes(tails):
    """For each tail of each slice, the signed device currents that add up to it."""
    return {
        (k, net): [(sign, f"@n.xarray.xslice{k}.{name}.nsg13_lv_pmos[ids]") for sign, name in devices]
        for k in range(1, SLICES + 1)
        for net, devices in tails.items()
    }


def control(vectors):
    saves = "".join(f".save {vector}\n" for vector in ["v(vdd)", "v(vbp)", "v(wake)", *vectors])
    # reset keeps the .save lines, unlike a save inside the control block
    return saves + """.control
set filetype=binary
alterparam hold=1
alterparam standby=0
reset
tran 0.2n 60n 0 2n
write active.raw
alterparam hold=0
alterparam standby=1u
reset
tran 0.2n 1400n 0 2n
write wake.raw
quit
.endc
"""


def currents(waves, tails):
    # the raw file names a device current as i(probe)
    return {key: sum(sign * waves[f"i({probe})"] for sign, probe in devices) for key, devices in tails.items()}


def rising_after(time, wave, level, after):
    edges = measure.crossings(time, wave, level, rising=True)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise ValueError(f"no rising edge after {after:g} s")
    return edges[0]


def simulate(folder, tails):
    target = deck.compose(deck.ROOT / "benches/wake.sp", folder)
    vectors = [probe for devices in tails.values() for _, probe in devices]
    target.write_text(re.sub(r"(?im)^\.end\s*$", lambda _: control(vectors) + ".end", target.read_text()))
    deck.run(target, folder)


def report(folder, tails):
    # active current of each tail with WAKE held high from a settled VBP
    waves = deck.raw(folder / "active.raw")
    active = {key: measure.window_mean(waves["time"], wave, ACTIVE_FROM, ACTIVE_TO) for key, wave in currents(waves, tails).items()}

    waves = deck.raw(folder / "wake.raw")
    time, vbp = waves["time"], waves["v(vbp)"]
    half = waves["v(vdd)"][0] / 2
    tail_currents = currents(waves, tails)
    keys = list(tail_currents)
    earlier = rising_after(time, waves["v(wake)"], half, EARLIER_WAKE_AFTER)
    results = {}
    for case, after in (("first", FIRST_WAKE_AFTER), ("last", LAST_WAKE_AFTER)):
        edge = rising_after(time, waves["v(wake)"], half, after)
        settle = [measure.settle_time(time, tail_currents[key], active[key], edge, edge + SETTLE_WINDOW) for key in keys]
        index, worst = measure.slowest(settle)
        before = np.interp(edge - VBP_BEFORE, time, vbp)
        window = (time >= edge) & (time <= edge + VBP_AFTER)
        results[case] = {
            "settle": worst,
            "slowest": f"{keys[index][0]}{keys[index][1][-1]}",
            "step": np.interp(edge + VBP_AFTER, time, vbp) - before,
            "peak": np.max(np.abs(vbp[window] - before)),
            "before": before,
        }
    first, last = results["first"], results["last"]

    # tails are named by slice and pair, such as 16a
    print(f"settle_ns = {max(first['settle'], last['settle']) * 1e9:.4f}")
    print(f"settle_first_ns = {first['settle'] * 1e9:.4f}")
    print(f"settle_last_ns = {last['settle'] * 1e9:.4f}")
    print(f"slowest tails: {first['slowest']} at the first wake, {last['slowest']} in the steady state")
    print(f"vbp_step_mv = {max(abs(first['step']), abs(last['step'])) * 1e3:.4f}")
    print(f"vbp_step_first_mv = {first['step'] * 1e3:.4f}")
    print(f"vbp_step_last_mv = {last['step'] * 1e3:.4f}")
    print(f"vbp_peak_mv = {max(first['peak'], last['peak']) * 1e3:.4f}")
    print(f"vbp_drift_mv = {(last['before'] - np.interp(earlier - VBP_BEFORE, time, vbp)) * 1e3:.4f}")
    print(f"tail_active_ua = {abs(active[(16, 'tail_a')]) * 1e6:.4f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tails = probes(tail_devices(os.environ["SIGNOFF_NETLIST"]))
    simulate(folder, tails)
    report(folder, tails)


if __name__ == "__main__":
    main()
