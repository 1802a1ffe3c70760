import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
from session import Session  # noqa: E402
from virta.measure import crossings  # noqa: E402

DECK = deck.ROOT / "benches/regeneration.sp"
TAP = 9.375e-3
# THERM is taken on the CLK fall one period after sampling
ENCODER_EDGE = 30e-9
FULL_SCALE = 0.6
SLICES = 31
LEVELS = (2e-3, 1e-3, 500e-6, 200e-6, 100e-6, 50e-6, 20e-6, 10e-6, 5e-6, 2e-6)
SPLITS = (10e-3, 3e-3, 1e-3, 300e-6, 100e-6)
SR_WIDTH = 0.1
SR_RESOLUTION = 1e-6
FIRST_WIDTH = 2e-3
SPAN = 60e-3
RESOLUTION = 20e-9
QUIET = 30e-9
# the shortest span of inputs over which a fit is trusted
FIT_SPAN = 4.0
# the StrongARM's devices as drain, gate and source, found by their nets in the simulated netlist
DEVICES = {
    "MLATCH_TAIL": ("latch_tail", "latch_bar", "vdd"),
    "MLATCH_N": ("stack_p", "preamp_n", "latch_tail"),
    "MLATCH_P": ("stack_n", "preamp_p", "latch_tail"),
    "MREGEN_PP": ("decide_p", "decide_n", "stack_p"),
    "MREGEN_PN": ("decide_n", "decide_p", "stack_n"),
    "MREGEN_NP": ("decide_p", "decide_n", "vss"),
    "MREGEN_NN": ("decide_n", "decide_p", "vss"),
}
PARAMETERS = ("ids", "gm", "vth", "vgs", "vds", "vdss")
# one device of each pair takes this threshold shift for the offset's sensitivity
SHIFT = 10e-3
PAIRS = {"MLATCH_N": "MLATCH_P", "MREGEN_PP": "MREGEN_PN", "MREGEN_NP": "MREGEN_NN"}
# the kit's low-voltage mismatch, threshold sigma in V um over the square root of the gate area
VT_MISMATCH = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
# the balanced point is read once the decision nodes' common mode has nearly reached its plateau,
# before they come this far apart
PLATEAU = 0.97
APART = 10e-3


def latch_edges(time, latch, vdd):
    """LATCH's first rise through half the supply and its fall after it."""
    rises = crossings(time, latch, vdd / 2, rising=True)
    if rises.size == 0:
        raise ValueError("LATCH never rises")
    falls = crossings(time, latch, vdd / 2, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError("LATCH never falls after its rise")
    return rises[0], falls[0]


def separation(time, positive, negative, vdd, start, stop):
    """Time after start at which the two nodes first come half a supply apart before stop, or None,
    and the sign of their difference then, or at stop where they never do."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if time.size != difference.size or time.size < 2:
        raise ValueError(f"{time.size} times against {difference.size} values")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    apart = np.concatenate([crossings(time, difference, vdd / 2, rising=True),
                            crossings(time, difference, -vdd / 2, rising=False)])
    apart = np.sort(apart[(apart >= start) & (apart <= stop)])
    if apart.size:
        return apart[0] - start, int(np.sign(np.interp(apart[0], time, difference)))
    if np.any(np.abs(difference[inside]) >= vdd / 2):
        return 0.0, int(np.sign(difference[inside][0]))
    return None, int(np.sign(np.interp(stop, time, difference)))


def fit_regeneration(inputs, delays):
    """Time constant and intercept of delay = intercept - tau ln|input|, over the resolved points.

    A point whose delay is None is unresolved and left out. The fit needs three resolved points
    spanning at least FIT_SPAN in magnitude, and a positive time constant.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size != len(delays):
        raise ValueError(f"{inputs.size} inputs against {len(delays)} delays")
    resolved = np.array([delay is not None for delay in delays])
    if np.any(inputs == 0) or not np.all(np.isfinite(inputs)):
        raise ValueError("every input must be finite and away from the threshold")
    magnitude = np.abs(inputs[resolved])
    if magnitude.size < 3 or magnitude.max() / magnitude.min() < FIT_SPAN:
        raise ValueError(f"{magnitude.size} resolved points are too few or too close together to fit")
    delay = np.array([delays[i] for i in np.flatnonzero(resolved)], dtype=float)
    slope, intercept = np.polyfit(np.log(magnitude), delay, 1)
    if not slope < 0:
        raise ValueError(f"decisions do not slow as the input shrinks (slope {slope:.3g} s)")
    residual = np.max(np.abs(delay - (intercept + slope * np.log(magnitude))))
    return -slope, intercept, residual


def unresolved_band(tau, intercept, window):
    """Half-width of the inputs whose decision takes longer than window, by the fitted line."""
    if not tau > 0 or not window > 0:
        raise ValueError("the time constant and the window must be positive")
    return float(np.exp((intercept - window) / tau))


def unresolved_at_edge(band, tau_sr, hold):
    """Half-width of the inputs still unresolved after the SR latch has regenerated for hold.

    An input inside band leaves the StrongARM's nodes apart by a share of half a supply equal to
    its share of band when LATCH falls, and the SR latch takes that share as its own.
    """
    if not band > 0 or not tau_sr > 0 or not hold > 0:
        raise ValueError("the band, the time constant and the hold time must be positive")
    return band * float(np.exp(-hold / tau_sr))


def unresolved_probability(half_width, full_scale=FULL_SCALE, slices=SLICES):
    """Share of conversions with one comparator unresolved, for inputs spread evenly over full scale."""
    if not half_width >= 0 or not full_scale > 0:
        raise ValueError("the half-width must not be negative and full scale must be positive")
    return min(1.0, slices * 2 * half_width / full_scale)


def device_lines(netlist, devices=DEVICES):
    """Each named device's netlist line as its fields, found by its drain, gate and source.

    An extracted slice numbers its devices anew and may list a device with its drain and source
    swapped, so each is matched on its gate and the pair of its other two nets. A device that
    matches no line or several lines fails.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(r"(?ims)^\.subckt\s+comparator\s.*?$(.*?)^\.ends", text)
    if not found:
        raise ValueError(f"{netlist} has no subcircuit comparator")
    lines = [line.split() for line in found[1].split("\n") if line.strip() and not line.startswith("*")]
    paths = {}
    for name, (drain, gate, source) in devices.items():
        matches = [fields for fields in lines if len(fields) > 5 and fields[0][0] in "xX"
                   and fields[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos") and fields[2].lower() == gate
                   and {fields[1].lower(), fields[3].lower()} == {drain, source}]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} devices in {netlist} match {name}")
        paths[name] = matches[0]
    return paths


def model_path(fields):
    """The path of a kit device's model instance inside xslice, from its netlist line."""
    return f"@n.xslice.{fields[0].lower()}.n{fields[5].lower()}"


def vt_sigma(fields):
    """The threshold's sigma of one device by the kit's coefficient, from its netlist line."""
    params = {key.lower(): value for key, _, value in (field.partition("=") for field in fields[6:]) if value}
    try:
        area = float(params["w"].rstrip("u")) * float(params["l"].rstrip("u")) * float(params.get("m", 1))
        coefficient = VT_MISMATCH[fields[5].lower()]
    except (KeyError, ValueError) as error:
        raise ValueError(f"no width, length or kit model in {' '.join(fields)}") from error
    if not area > 0:
        raise ValueError(f"no gate area in {' '.join(fields)}")
    return coefficient / np.sqrt(area)


def balanced_point(time, decide_p, decide_n, rise, fall):
    """Time at which the decision nodes of a run at the threshold first reach PLATEAU of their highest
    common mode between LATCH's rise and their coming APART, or LATCH's fall."""
    time = np.asarray(time, dtype=float)
    decide_p = np.asarray(decide_p, dtype=float)
    decide_n = np.asarray(decide_n, dtype=float)
    common = (decide_p + decide_n) / 2
    apart = crossings(time, np.abs(decide_p - decide_n), APART, rising=True)
    apart = apart[(apart > rise) & (apart < fall)]
    end = apart[0] if apart.size else fall
    inside = (time >= rise) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window before the decision holds too few points")
    level = PLATEAU * np.max(common[inside])
    reached = crossings(time[inside], common[inside], level, rising=True)
    if reached.size == 0:
        raise ValueError("the decision nodes' common mode never rises in the window")
    return reached[0]


def region(overdrive, vds, vdsat):
    """Inversion level by the overdrive, and saturation by the drain-source voltage against VDsat."""
    level = "weak" if overdrive < 0 else "moderate" if overdrive < 0.15 else "strong"
    return f"{level} inversion, {'saturated' if abs(vds) >= abs(vdsat) else 'triode'}"


class RegenerationSlice:
    """One slice in an ngspice session, run one period at a time at a fixed supply and temperature."""

    def __init__(self, session, folder, vdd, temp):
        self.session = session
        self.folder = folder
        self.vdd = vdd
        self.temp = temp
        self.shifts = {}
        self.session.command(f"alterparam vdd={vdd}")

    def run(self, saves=(), **params):
        # the reset reloads the corner's .temp and the devices, so the temperature and any shift
        # are given again, and the temperature is checked
        for name, value in params.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command(f"option temp={self.temp}")
        for path, value in self.shifts.items():
            self.session.command(f"alter {path}[delvto]={value:.6e}")
        for vector in saves:
            self.session.command(f"save {vector}")
        deck.check_temperature(self.session.command("run"), self.temp)
        table = self.folder / "waves.txt"
        names = ["v(vdd)", "v(latch)", "v(xslice.decide_p)", "v(xslice.decide_n)", "v(out)", "v(outb)"]
        table.unlink(missing_ok=True)
        self.session.command(f"wrdata {table} {' '.join(names)}")
        time, columns = deck.columns(table)
        waves = dict(zip(["vdd", "latch", "decide_p", "decide_n", "out", "outb"], columns))
        # wrdata garbled the names of a long list, so the saved figures go out a few at a time
        for start in range(0, len(saves), len(PARAMETERS)):
            group = saves[start:start + len(PARAMETERS)]
            table.unlink(missing_ok=True)
            self.session.command(f"wrdata {table} {' '.join(group)}")
            waves.update(zip(group, deck.columns(table)[1]))
        if np.max(np.abs(waves["vdd"] - self.vdd)) > 1e-6:
            raise RuntimeError(f"the supply ran at {waves['vdd'].min():.4g} V, not {self.vdd} V")
        return time, waves

    def decide(self, delta):
        """Delay from LATCH's rise to the decision, or None, its sign, LATCH's width and LATCH's fall."""
        time, waves = self.run(delta=f"{delta:.9e}")
        rise, fall = latch_edges(time, waves["latch"], self.vdd)
        delay, sign = separation(time, waves["decide_p"], waves["decide_n"], self.vdd, rise, fall)
        return delay, sign, fall - rise, fall

    def threshold(self):
        """The input above the ideal threshold at which the StrongARM's decision changes sign, to RESOLUTION."""
        low, high = -FIRST_WIDTH, FIRST_WIDTH
        while self.decide(low)[1] > 0:
            low, high = 2 * low, low
            if low < -SPAN:
                raise RuntimeError(f"the threshold lies below {-SPAN * 1e3:g} mV")
        while self.decide(high)[1] < 0:
            low, high = high, 2 * high
            if high > SPAN:
                raise RuntimeError(f"the threshold lies above {SPAN * 1e3:g} mV")
        while high - low > RESOLUTION:
            middle = (low + high) / 2
            low, high = (low, middle) if self.decide(middle)[1] > 0 else (middle, high)
        return (low + high) / 2

    def operating_point(self, threshold, paths):
        """Each device's figures at the balanced point of a run at the threshold, with the time it was read."""
        saves = [f"{path}[{name}]" for path in paths.values() for name in PARAMETERS]
        time, waves = self.run(saves=saves, delta=f"{threshold:.9e}")
        rise, fall = latch_edges(time, waves["latch"], self.vdd)
        at = balanced_point(time, waves["decide_p"], waves["decide_n"], rise, fall)
        figures = {}
        for device, path in paths.items():
            figures[device] = {name: float(np.interp(at, time, waves[f"{path}[{name}]"])) for name in PARAMETERS}
        return at - rise, figures

    def sr_latch(self, split):
        """Time for the SR latch, released with its outputs split about mid-supply, to come half a supply
        apart, or None, and the sign of the split that it resolves to.

        LATCH, WAKE and CLK stay quiet, so the StrongARM holds its decision nodes low."""
        middle = self.vdd / 2
        time, waves = self.run(latch_at=QUIET, wake_at=QUIET, clock_at=QUIET,
                               out_start=f"{middle + split / 2:.9e}", outb_start=f"{middle - split / 2:.9e}")
        return separation(time, waves["out"], waves["outb"], self.vdd, time[0], time[-1])

    def sr_balance(self):
        """The split at which the SR latch's decision changes sign, to SR_RESOLUTION.

        OUT alone carries the encoder's wire, so the balance lies off a zero split."""
        low, high = -SR_WIDTH, SR_WIDTH
        if self.sr_latch(low)[1] > 0 or self.sr_latch(high)[1] < 0:
            raise RuntimeError(f"the SR latch's balance lies beyond {SR_WIDTH * 1e3:g} mV of split")
        while high - low > SR_RESOLUTION:
            middle = (low + high) / 2
            low, high = (low, middle) if self.sr_latch(middle)[1] > 0 else (middle, high)
        return (low + high) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice", type=int, default=16, choices=range(1, 32), metavar="1..31")
    parser.add_argument("--sensitivity", action="store_true",
                        help="also each StrongARM pair's share of the offset, by shifting one device's threshold")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    session = Session(folder / "regeneration.log")
    params = {"tap_low": f"{args.slice * TAP:.6g}", "tap_high": f"{(32 - args.slice) * TAP:.6g}"}
    session.command(f"source {deck.compose(DECK, folder, params)}")
    slice_ = RegenerationSlice(session, folder, vdd, temp)

    # threshold of the StrongARM's own decision
    threshold = slice_.threshold()
    print(f"threshold_uv = {threshold * 1e6:.4f}")

    # devices at the balanced point
    lines = device_lines(os.environ["SIGNOFF_NETLIST"])
    paths = {name: model_path(fields) for name, fields in lines.items()}
    at, figures = slice_.operating_point(threshold, paths)
    print(f"balanced point read {at * 1e9:.3f} ns after LATCH's rise")
    print("device       current_ua  gm_us  gm_id  overdrive_mv  vds_mv  vdsat_mv  region")
    for device, values in figures.items():
        current = abs(values["ids"])
        overdrive = abs(values["vgs"]) - abs(values["vth"])
        print(f"{device:12s} {current * 1e6:10.2f} {abs(values['gm']) * 1e6:6.1f} {abs(values['gm']) / current:6.1f}"
              f" {overdrive * 1e3:13.0f} {abs(values['vds']) * 1e3:7.0f} {abs(values['vdss']) * 1e3:9.0f}  "
              f"{region(overdrive, values['vds'], values['vdss'])}")

    # each pair's offset at the input, from one device's shifted threshold and the kit's sigma
    if args.sensitivity:
        print("pair                   sensitivity  vt_sigma_mv  input_sigma_mv")
        shares = []
        for first, second in PAIRS.items():
            slice_.shifts = {paths[first]: SHIFT}
            sensitivity = (slice_.threshold() - threshold) / SHIFT
            slice_.shifts = {}
            sigma = np.hypot(vt_sigma(lines[first]), vt_sigma(lines[second]))
            shares.append(abs(sensitivity) * sigma)
            print(f"{first + ', ' + second:22s} {sensitivity:11.4f} {sigma * 1e3:12.3f} {shares[-1] * 1e3:15.3f}")
        print(f"strongarm_sigma_mv = {np.hypot.reduce(shares) * 1e3:.4f}")

    # decision times either side of the threshold
    inputs, delays = [], []
    for level in LEVELS:
        for sign in (1, -1):
            delay, decided, width, fall = slice_.decide(threshold + sign * level)
            if decided != sign:
                raise RuntimeError(f"{sign * level * 1e6:g} uV from the threshold decided the other way")
            inputs.append(sign * level)
            delays.append(delay)
            shown = "unresolved" if delay is None else f"{delay * 1e9:.4f} ns"
            print(f"input {sign * level * 1e6:+9.2f} uV, decision {shown}")
    tau, intercept, residual = fit_regeneration(inputs, delays)
    band = unresolved_band(tau, intercept, width)
    print(f"latch_width_ns = {width * 1e9:.4f}")
    print(f"decision_1mv_ns = {np.mean([d for i, d in zip(inputs, delays) if abs(i) == 1e-3]) * 1e9:.4f}")
    print(f"regeneration_tau_ns = {tau * 1e9:.4f}")
    print(f"fit_residual_ns = {residual * 1e9:.4f}")
    print(f"unresolved_band_uv = {band * 1e6:.4g}")

    # SR latch's own time constant, about its balance
    balance = slice_.sr_balance()
    print(f"sr_balance_mv = {balance * 1e3:.4f}")
    splits, sr_delays = [], []
    for split in SPLITS:
        for sign in (1, -1):
            delay, decided = slice_.sr_latch(balance + sign * split)
            if decided != sign:
                raise RuntimeError(f"the SR latch split by {sign * split * 1e3:g} mV from its balance resolved the other way")
            splits.append(sign * split)
            sr_delays.append(delay)
            shown = "unresolved" if delay is None else f"{delay * 1e9:.4f} ns"
            print(f"split {sign * split * 1e3:+8.3f} mV from the balance, SR latch {shown}")
    tau_sr, _, sr_residual = fit_regeneration(splits, sr_delays)
    print(f"sr_latch_tau_ns = {tau_sr * 1e9:.4f}")
    print(f"sr_fit_residual_ns = {sr_residual * 1e9:.4f}")

    # inputs still unresolved at the encoder's edge
    edge_band = unresolved_at_edge(band, tau_sr, ENCODER_EDGE - fall)
    print(f"edge_band_v = {edge_band:.4e}")
    print(f"unresolved_share_at_latch_fall = {unresolved_probability(band):.4e}")
    print(f"unresolved_share_at_encoder = {unresolved_probability(edge_band):.4e}")
    session.close()

    # ngspice runs in this process, so its time is this process's own
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")


if __name__ == "__main__":
    main()
