import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from virta import measure, trim

COMPARATORS = measure.CODES - 1
BITS = trim.TRIM_BITS
DEFAULT_CODE = 8
ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "model.vvp"
TIMEOUT = 600


def binary_weights(unit=trim.UNIT):
    """Each comparator's four bit weights for a binary DAC of the given unit."""
    return np.tile(unit * 2.0 ** np.arange(BITS), (COMPARATORS, 1))


def correction(codes, weights):
    """How far each code lowers each comparator's threshold, for bit weights of shape (..., 31, 4)."""
    codes = np.asarray(codes)
    bits = (codes[..., None] >> np.arange(BITS)) & 1
    return np.sum(np.where(bits == 1, weights, -weights), axis=-1)


@dataclass
class Converter:
    """One converter's model parameters at one condition, in volts and seconds."""

    offsets: np.ndarray = field(default_factory=lambda: np.zeros(COMPARATORS))
    weights: np.ndarray = field(default_factory=binary_weights)
    hold_gain: float = 1.0
    sampling_delay: float = 0.0
    hold_offset: float = 0.0
    wake_delay: float = 0.0
    standby_share: float = 0.125

    def __post_init__(self):
        self.offsets = np.asarray(self.offsets, dtype=float)
        self.weights = np.asarray(self.weights, dtype=float)
        if self.offsets.shape != (COMPARATORS,) or self.weights.shape != (COMPARATORS, BITS):
            raise ValueError(f"offsets must be ({COMPARATORS},) and weights ({COMPARATORS}, {BITS})")
        for name in ("offsets", "weights"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"{name} hold NaN or inf")

    def thresholds(self, codes):
        """Each comparator's differential threshold at the given trim codes, as the model sets it."""
        return measure.THRESHOLDS + self.offsets - correction(codes, self.weights)

    def text(self):
        lines = [
            f"hold_gain {self.hold_gain:.9g}",
            f"sampling_delay {self.sampling_delay * 1e9:.9g}",
            f"hold_offset {self.hold_offset:.9g}",
            f"wake_delay {self.wake_delay * 1e9:.9g}",
            f"standby_share {self.standby_share:.9g}",
        ]
        lines += [f"offset {k + 1} {value:.9g}" for k, value in enumerate(self.offsets)]
        lines += [f"weight {k + 1} {b} {self.weights[k, b]:.9g}" for k in range(COMPARATORS) for b in range(BITS)]
        return "\n".join(lines) + "\n"


@dataclass
class Record:
    """What the model gave for one job: each sample's thermometer bits and registered code."""

    therm: np.ndarray
    codes: np.ndarray


class Model:
    """The real-number model on Icarus, driven through the command file of its bench."""

    def __init__(self, folder, vvp=VVP):
        self.folder = Path(folder)
        self.vvp = Path(vvp)
        self.runs = 0
        if not self.vvp.is_file():
            raise FileNotFoundError(f"{self.vvp} is missing; make build/model.vvp builds it")
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, jobs):
        """Run a list of jobs and return one Record for each levels or sine job.

        A job is ("parameters", Converter), ("trim", 31 codes), ("levels", values) or
        ("sine", count, amplitude, frequency, phase), with the amplitude differential and the
        phase that of the first nominal sampling instant.
        """
        self.runs += 1
        name = f"model{self.runs}"
        lines, expected = [], []
        for number, job in enumerate(jobs):
            kind = job[0]
            if kind == "parameters":
                path = self.folder / f"{name}_parameters{number}.txt"
                path.write_text(job[1].text())
                lines.append(f"parameters {path}")
            elif kind == "trim":
                codes = np.asarray(job[1])
                if codes.shape != (COMPARATORS,) or np.any((codes < 0) | (codes >= trim.TRIM_CODES)):
                    raise ValueError(f"a trim job needs {COMPARATORS} codes from 0 to {trim.TRIM_CODES - 1}")
                lines.append("trim " + " ".join(str(int(code)) for code in codes))
            elif kind == "levels":
                values = np.asarray(job[1], dtype=float)
                if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
                    raise ValueError("a levels job needs a list of finite values")
                lines.append(f"levels {values.size} " + " ".join(f"{value:.9g}" for value in values))
                expected.append(values.size)
            elif kind == "sine":
                count, amplitude, frequency, phase = job[1:]
                lines.append(f"sine {int(count)} {amplitude:.9g} {frequency:.9g} {phase:.9g}")
                expected.append(int(count))
            else:
                raise ValueError(f"unknown job {kind}")

        commands = self.folder / f"{name}_commands.txt"
        results = self.folder / f"{name}_results.txt"
        commands.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["vvp", "-n", str(self.vvp), f"+commands={commands}", f"+results={results}"],
                              capture_output=True, text=True, timeout=TIMEOUT)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not results.is_file():
            raise RuntimeError(f"the model failed; see {self.folder / name}.log")
        return parse(results.read_text(), expected)


def parse(text, expected):
    """Records from the bench's lines "job sample therm code", one for each expected sample count."""
    rows = [line.split() for line in text.split("\n") if line.strip()]
    if any(len(row) != 4 for row in rows):
        raise ValueError("the model's results hold a line that is not 'job sample therm code'")
    by_job = {}
    for row in rows:
        by_job.setdefault(int(row[0]), []).append(row)
    records = []
    for job, count in enumerate(expected):
        mine = by_job.get(job, [])
        if [int(row[1]) for row in mine] != list(range(count)):
            raise ValueError(f"job {job} returned {len(mine)} samples, not {count}")
        if any(set(row[2].lower()) - set("0123456789abcdef") for row in mine):
            raise ValueError(f"job {job} left thermometer bits unknown")
        if any(not row[3].isdigit() for row in mine):
            raise ValueError(f"job {job} left code bits unknown")
        words = np.array([int(row[2], 16) for row in mine])
        therm = (words[:, None] >> np.arange(COMPARATORS)) & 1 == 1
        records.append(Record(therm, np.array([int(row[3]) for row in mine])))
    if by_job and max(by_job) >= len(expected):
        raise ValueError("the model returned more jobs than were asked for")
    return records


def search(model, converters):
    """Production trim search on model converters, with the test input half a step above each tap."""
    levels = measure.THRESHOLDS + trim.TEST_INPUT_ABOVE_TAP

    def decide(codes):
        jobs = []
        for converter, own in zip(converters, codes.reshape(len(converters), COMPARATORS)):
            jobs += [("parameters", converter), ("trim", own), ("levels", levels)]
        records = model.run(jobs)
        return np.concatenate([np.diagonal(record.therm) for record in records])

    return trim.search_codes(decide, len(converters) * COMPARATORS).reshape(len(converters), COMPARATORS)


def ramp(step=measure.LSB / 64, reach=measure.FULL_SCALE / 2 + 2 * measure.LSB):
    """A uniform ramp of differential levels across full scale and past both ends."""
    count = int(round(2 * reach / step)) + 1
    return np.linspace(-reach, reach, count)


def transitions(model, converters, codes, levels=None):
    """Each converter's 31 transition levels, from a ramp through the model at the given trim codes."""
    levels = ramp() if levels is None else levels
    jobs = []
    for converter, own in zip(converters, codes):
        jobs += [("parameters", converter), ("trim", own), ("levels", levels)]
    return np.array([measure.transition_levels(levels, record.codes) for record in model.run(jobs)])
