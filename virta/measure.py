from dataclasses import dataclass
from math import gcd
from numbers import Integral

import numpy as np

FULL_SCALE = 0.6
CODES = 32
LSB = FULL_SCALE / CODES
THRESHOLDS = (np.arange(1, CODES) - CODES // 2) * LSB


@dataclass(frozen=True)
class HoldFit:
    gain: float
    delay: float
    offset: float
    residual: float


def _samples(values, name):
    array = np.asarray(values)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be numbers")
    array = array.astype(float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _positive(value, name):
    if isinstance(value, bool) or not np.isscalar(value):
        raise ValueError(f"{name} must be a number")
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite")
    return value


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be an integer")
    return int(value)


def _coherent(values, cycles):
    samples = _samples(values, "values")
    cycles = _integer(cycles, "cycles")
    length = samples.size
    if not 0 < cycles < length / 2:
        raise ValueError(f"{cycles} cycles do not fit below half of {length} samples")
    if gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles are not coprime with {length} samples")
    return samples, cycles


def _bin_powers(samples):
    # DC and Nyquist have no mirror image, so only the other bins are doubled
    length = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2 / length**2
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def _folded(frequency_bin, length):
    frequency_bin %= length
    return min(frequency_bin, length - frequency_bin)


def _ratio_db(signal, other):
    if signal <= 0:
        raise ValueError("the record holds no signal in its signal bin")
    if other <= 0:
        return float("inf")
    return float(10 * np.log10(signal / other))


def thd_dbc(values, cycles, harmonics=5):
    samples, cycles = _coherent(values, cycles)
    harmonics = _integer(harmonics, "harmonics")
    if harmonics < 2:
        raise ValueError("harmonics must be 2 or more")
    length = samples.size

    bins = set()
    for order in range(2, harmonics + 1):
        harmonic_bin = _folded(order * cycles, length)
        if harmonic_bin in (0, cycles):
            raise ValueError(f"harmonic {order} folds onto DC or the signal in {length} samples")
        bins.add(harmonic_bin)

    power = _bin_powers(samples)
    distortion = sum(power[b] for b in bins)
    return -_ratio_db(power[cycles], distortion)


def sndr_db(values, cycles):
    samples, cycles = _coherent(values, cycles)
    power = _bin_powers(samples)
    noise = power[1:cycles].sum() + power[cycles + 1:].sum()
    return _ratio_db(power[cycles], noise)


def fit_hold(held, times, frequency, amplitude):
    """Fit held samples to gain * amplitude * sin(2 pi frequency (times + delay)) + offset.

    A positive delay means that the circuit sampled the input later than the
    nominal times. The delay is returned within half an input period of zero.
    """
    held = _samples(held, "held")
    times = _samples(times, "times")
    if held.size != times.size:
        raise ValueError(f"{held.size} held samples against {times.size} times")
    if held.size < 4:
        raise ValueError("a fit of three parameters needs at least four samples")
    frequency = _positive(frequency, "frequency")
    amplitude = _positive(amplitude, "amplitude")

    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    solution, _, rank, _ = np.linalg.lstsq(basis, held, rcond=None)
    if rank < 3:
        raise ValueError("the sample times do not determine the sine")
    in_phase, quadrature, offset = solution

    # a sin(wt) + b cos(wt) = g A sin(w(t + d)), so tan(w d) = b / a
    gain = np.hypot(in_phase, quadrature) / amplitude
    delay = np.arctan2(quadrature, in_phase) / (2 * np.pi * frequency)
    residual = np.sqrt(np.mean((held - basis @ solution) ** 2))
    return HoldFit(float(gain), float(delay), float(offset), float(residual))


def ideal_codes(held):
    held = _samples(held, "held")
    return np.sum(held[:, None] > THRESHOLDS[None, :], axis=1)


def _codes(codes):
    codes = _samples(codes, "codes")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > CODES - 1)):
        raise ValueError(f"codes must be integers from 0 to {CODES - 1}")
    return codes.astype(int)


def code_errors(codes, held):
    codes = _codes(codes)
    expected = ideal_codes(held)
    if codes.size != expected.size:
        raise ValueError(f"{codes.size} codes against {expected.size} held samples")
    return int(np.count_nonzero(np.abs(codes - expected) > 1))


def ideal_sndr_db(held, cycles):
    return sndr_db(ideal_codes(held), cycles)


def crossings(time, values, level, rising=None):
    """Times at which values pass level, by linear interpolation between points.

    rising selects upward (True) or downward (False) crossings, or both (None).
    """
    time = _samples(time, "time")
    values = _samples(values, "values")
    if time.size != values.size or time.size < 2:
        raise ValueError(f"{time.size} times against {values.size} values")
    if np.any(np.diff(time) < 0):
        raise ValueError("times must not decrease")

    above = values > level
    step = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        step = step[above[step + 1] == bool(rising)]
    share = (level - values[step]) / (values[step + 1] - values[step])
    return time[step] + share * (time[step + 1] - time[step])


def hold_drift(time, held, starts, ends):
    """Largest change of the held voltage from each start time to its end time."""
    time = _samples(time, "time")
    held = _samples(held, "held")
    starts = _samples(starts, "starts")
    ends = _samples(ends, "ends")
    if time.size != held.size:
        raise ValueError(f"{time.size} times against {held.size} held values")
    if starts.size != ends.size:
        raise ValueError(f"{starts.size} start times against {ends.size} end times")
    if np.any(ends <= starts):
        raise ValueError("every end must follow its start")
    if starts.min() < time[0] or ends.max() > time[-1]:
        raise ValueError("the windows reach outside the waveform")
    return float(np.max(np.abs(np.interp(ends, time, held) - np.interp(starts, time, held))))


def therm_margin(time, clock, level, changes, latch_rises):
    """Shortest time from a thermometer output's change to the CLK fall that takes it into the encoder.

    A change belongs to the decision of the latest LATCH rise before it, and the encoder takes that
    decision on the first CLK fall after the LATCH rise, so a change after that fall gives a negative
    margin. The falls are where clock passes level downwards.
    """
    falls = crossings(time, clock, level, rising=False)
    changes = _samples(changes, "changes")
    latch_rises = np.sort(_samples(latch_rises, "latch_rises"))
    decision = np.searchsorted(latch_rises, changes, side="right") - 1
    if np.any(decision < 0):
        raise ValueError("a change comes before the first LATCH rise")
    taken = np.searchsorted(falls, latch_rises[decision], side="right")
    if np.any(taken >= falls.size):
        raise ValueError("a decision has no CLK fall after it")
    return float(np.min(falls[taken] - changes))


def window_mean(time, values, start, stop):
    """Mean of values from start to stop, by the trapezoidal rule with both ends interpolated."""
    time = _samples(time, "time")
    values = _samples(values, "values")
    if time.size != values.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time and values must be equal in length, at least two long, with times in order")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} lies outside the waveform")
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    level = np.interp(points, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(points)) / (stop - start))


def settle_time(time, values, target, start, stop, band=0.05):
    """Time from start at which values enter band (a share of target) about target and stay there until stop.

    Values still outside the band at stop give the whole window, stop minus start.
    """
    time = _samples(time, "time")
    values = _samples(values, "values")
    if time.size != values.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time and values must be equal in length, at least two long, with times in order")
    if not np.isfinite(target) or target == 0:
        raise ValueError("target must be a finite, non-zero value")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} lies outside the waveform")

    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    error = np.abs(np.interp(points, time, values) / target - 1) - band
    if error[-1] > 0:
        return float(stop - start)
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    return float(points[last] + share * (points[last + 1] - points[last]) - start)


def slowest(times):
    """Index and value of the largest of several settling times."""
    times = _samples(times, "times")
    index = int(np.argmax(times))
    return index, float(times[index])


def transition_levels(levels, codes):
    """Input levels at which the code rises past each of its 31 transitions, from a uniform ramp.

    Transition k lies half a ramp step below the first level counted at code k or above,
    where the count of levels below code k is taken as the ramp's position, as in a
    histogram test. The ramp must start below the first transition and end above the last.
    """
    levels = _samples(levels, "levels")
    codes = _codes(codes)
    if levels.size != codes.size:
        raise ValueError(f"{levels.size} levels against {codes.size} codes")
    if levels.size < 2:
        raise ValueError("a ramp needs at least two levels")
    step = np.diff(levels)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("levels must rise in equal steps")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise ValueError("the ramp must start at code 0 and end at the top code")
    below = np.array([np.count_nonzero(codes < k) for k in range(1, CODES)])
    return levels[0] + (below - 0.5) * step.mean()


def best_fit_line(transitions):
    """Offset and slope of the straight line fitted to the transitions by least squares."""
    transitions = _samples(transitions, "transitions")
    if transitions.size != CODES - 1:
        raise ValueError(f"{transitions.size} transitions, not {CODES - 1}")
    slope, offset = np.polyfit(np.arange(1, CODES), transitions, 1)
    if slope <= 0:
        raise ValueError("the transitions do not rise")
    return offset, slope


def inl(transitions):
    """Each transition's distance from the best-fit line, in LSB of that line's slope."""
    transitions = _samples(transitions, "transitions")
    offset, slope = best_fit_line(transitions)
    return (transitions - offset - slope * np.arange(1, CODES)) / slope


def dnl(transitions):
    """Width of each inner code against the best-fit slope, less one, in LSB."""
    transitions = _samples(transitions, "transitions")
    _, slope = best_fit_line(transitions)
    return np.diff(transitions) / slope - 1


def inl_lsb(transitions):
    """Worst best-fit INL of one transfer curve, in LSB."""
    return float(np.max(np.abs(inl(transitions))))


def sfdr_db(values, cycles):
    """Signal power over the largest other bin of a coherent record, DC aside."""
    samples, cycles = _coherent(values, cycles)
    power = _bin_powers(samples)
    others = np.delete(power, [0, cycles])
    return _ratio_db(power[cycles], others.max())


def captured_decisions(time, clock, outputs, sampling, level):
    """Each output's logic state at the first falling clock edge after each sampling edge.

    This is where the encoder takes the thermometer, so an output that changes only after
    that edge is read at its old state. Returns a boolean array of one row a sample and
    one column an output.
    """
    time = _samples(time, "time")
    clock = _samples(clock, "clock")
    sampling = _samples(sampling, "sampling")
    if isinstance(outputs, np.ndarray) and outputs.ndim == 1:
        raise ValueError("outputs must be a list of waveforms")
    waves = [_samples(wave, "outputs") for wave in outputs]
    if not waves:
        raise ValueError("no outputs to read")
    if any(wave.size != time.size for wave in waves) or clock.size != time.size:
        raise ValueError("the clock and every output must have one value a time point")

    falls = crossings(time, clock, level, rising=False)
    index = np.searchsorted(falls, sampling, side="right")
    if np.any(index >= falls.size):
        raise ValueError("a sampling edge has no clock fall after it")
    takes = falls[index]
    if np.any(np.diff(takes) <= 0):
        raise ValueError("two sampling edges share one clock fall")
    return np.column_stack([np.interp(takes, time, wave) > level for wave in waves])


def _decisions(decisions, held):
    held = _samples(held, "held")
    decisions = np.asarray(decisions)
    if decisions.dtype != bool:
        raise ValueError("decisions must be booleans")
    if decisions.shape != (held.size, THRESHOLDS.size):
        raise ValueError(f"decisions of shape {decisions.shape}, not {held.size} samples by {THRESHOLDS.size} comparators")
    return decisions, held


def _sides(held, guard):
    guard = _positive(guard, "guard")
    distance = _samples(held, "held")[:, None] - THRESHOLDS[None, :]
    return distance > guard, distance < -guard


def decision_errors(decisions, held, guard=LSB / 2):
    """Comparator decisions that disagree with a held sample lying more than guard from the
    comparator's ideal threshold. Decisions nearer the threshold are not judged."""
    decisions, held = _decisions(decisions, held)
    above, below = _sides(held, guard)
    return int(np.count_nonzero(above & ~decisions) + np.count_nonzero(below & decisions))


def judged_comparators(held, guard=LSB / 2):
    """Comparators that the held samples drive more than guard above and more than guard below
    their ideal thresholds."""
    above, below = _sides(held, guard)
    return int(np.count_nonzero(above.any(axis=0) & below.any(axis=0)))



def held_at(time, held, edges, offsets):
    """The held value at each offset after each edge, one row an offset and one column an edge."""
    time = _samples(time, "time")
    held = _samples(held, "held")
    edges = _samples(edges, "edges")
    offsets = _samples(offsets, "offsets")
    if time.size != held.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time and held must be equal in length, at least two long, with times in order")
    if edges.min() + min(offsets.min(), 0) < time[0] or edges.max() + offsets.max() > time[-1]:
        raise ValueError("the instants reach outside the waveform")
    return np.array([np.interp(edges + offset, time, held) for offset in offsets])


def decision_disagreements(held, decisions):
    """For each row of held values (one an instant), the comparator decisions that disagree with
    the ideal decisions of those values, with no guard about the thresholds."""
    held = np.asarray(held, dtype=float)
    if held.ndim != 2 or held.size == 0 or not np.all(np.isfinite(held)):
        raise ValueError("held must be a finite table of one row an instant and one column a sample")
    decisions, _ = _decisions(decisions, held[0])
    return np.array([int(np.count_nonzero((row[:, None] > THRESHOLDS[None, :]) != decisions)) for row in held])
