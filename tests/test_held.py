import numpy as np
import pytest

from virta.measure import LSB, THRESHOLDS, decision_disagreements, held_at, thd_dbc

PERIOD = 20e-9
STEP = 10e-12
EDGES = 10e-9 + PERIOD * np.arange(4)


def drifting(slope):
    """A held waveform that steps to a new level at each edge and then drifts by slope volts a second."""
    time = np.arange(0, 4 * PERIOD + 10e-9, STEP)
    levels = np.array([0.1, -0.2, 0.05, 0.25])
    index = np.clip(np.searchsorted(EDGES, time, side="right") - 1, 0, 3)
    return time, levels[index] + slope * (time - EDGES[index]) * (time >= EDGES[0]), levels


def test_held_at_reads_each_offset_after_each_edge():
    time, held, levels = drifting(1e6)
    table = held_at(time, held, EDGES, [0.5e-9, 3e-9])
    assert table.shape == (2, 4)
    assert table[0] == pytest.approx(levels + 0.5e-3, abs=1e-6)
    assert table[1] == pytest.approx(levels + 3e-3, abs=1e-6)


def test_held_at_rejects_instants_outside_the_waveform():
    time, held, _ = drifting(0.0)
    with pytest.raises(ValueError):
        held_at(time, held, EDGES, [20e-9])
    with pytest.raises(ValueError):
        held_at(time, held[:-1], EDGES, [1e-9])
    with pytest.raises(ValueError):
        held_at(time[::-1], held, EDGES, [1e-9])


def test_a_cubic_hold_error_shows_in_the_thd_of_the_later_instant():
    # a held value that bends by 1 % of its cube per nanosecond is clean at first and distorted later
    n = np.arange(64)
    sampled = 0.3 * np.sin(2 * np.pi * 29 * n / 64 + 0.1)
    later = sampled - 0.05 * sampled**3 / 0.09
    assert thd_dbc(sampled, 29, harmonics=9) < -200
    # a cube of relative size c gives a third harmonic of c / 4 against the fundamental
    assert thd_dbc(later, 29, harmonics=9) == pytest.approx(20 * np.log10(0.05 / 4 / (1 - 0.05 * 3 / 4)), abs=0.05)


def test_disagreements_count_each_wrong_decision_at_each_instant():
    held = np.array([[0.5 * LSB, -3.5 * LSB], [-0.5 * LSB, -3.5 * LSB]])
    decisions = held[0][:, None] > THRESHOLDS[None, :]
    assert decision_disagreements(held, decisions).tolist() == [0, 1]
    # the other order of the instants
    assert decision_disagreements(held[::-1], decisions).tolist() == [1, 0]


def test_disagreements_of_a_stuck_comparator():
    held = np.array([[0.29, -0.2, 0.1]])
    decisions = held[0][:, None] > THRESHOLDS[None, :]
    decisions[:, 30] = True
    assert decision_disagreements(held, decisions).tolist() == [2]


def test_garbled_disagreements_fail():
    held = np.array([[0.1, -0.1]])
    decisions = held[0][:, None] > THRESHOLDS[None, :]
    with pytest.raises(ValueError):
        decision_disagreements(held, decisions[:, :30])
    with pytest.raises(ValueError):
        decision_disagreements(held, decisions.astype(int))
    with pytest.raises(ValueError):
        decision_disagreements(np.array([[np.nan, 0.1]]), decisions)
    with pytest.raises(ValueError):
        decision_disagreements(held[0], decisions)
