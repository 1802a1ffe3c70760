import numpy as np
import pytest

from virta.measure import LSB, THRESHOLDS, captured_decisions, crossings, decision_errors, judged_comparators

PERIOD = 20e-9
VDD = 1.2
STEP = 10e-12
# the SR latch settles about 18 ns into the period of its sample, and the encoder takes it at the
# CLK fall of the next period, 30 ns after the period's start
SETTLED = 18e-9
RECORD = 0.3 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 29 / 64 * np.arange(64) + 0.1)
ALTERNATING = np.array([0.295, -0.295, 0.295, -0.295])
# comparator 31's threshold, and the guard of half an LSB either side
TOP = 0.28125
GUARD = 9.375e-3


def waves(held, offsets=0.0, stuck=None, changes=None):
    """Time, clock, thermometer outputs and sampling edges of a converter that samples held,
    one value a period, on CLK falls at 10 ns of each period.

    stuck maps a comparator (1 to 31) to its fixed output, changes maps one to the time into the
    period of its sample at which its output takes its decision.
    """
    held = np.asarray(held, dtype=float)
    time = np.arange(0, (held.size + 2) * PERIOD, STEP)
    clock = np.where(time % PERIOD < PERIOD / 2, VDD, 0.0)
    thresholds = THRESHOLDS + np.broadcast_to(offsets, THRESHOLDS.shape)
    outputs = []
    for k in range(1, THRESHOLDS.size + 1):
        if stuck and k in stuck:
            outputs.append(np.full(time.size, VDD * stuck[k]))
            continue
        change = (changes or {}).get(k, SETTLED)
        latest = np.floor((time - change) / PERIOD).astype(int)
        decided = held[np.clip(latest, 0, held.size - 1)] > thresholds[k - 1]
        outputs.append(np.where(latest >= 0, VDD * decided, 0.0))
    sampling = crossings(time, clock, VDD / 2, rising=False)[:held.size]
    return time, clock, outputs, sampling


def read(held, **options):
    time, clock, outputs, sampling = waves(held, **options)
    return captured_decisions(time, clock, outputs, sampling, VDD / 2)


def above(held, k, margin=GUARD):
    return int(np.count_nonzero(np.asarray(held) > THRESHOLDS[k - 1] + margin))


def below(held, k, margin=GUARD):
    return int(np.count_nonzero(np.asarray(held) < THRESHOLDS[k - 1] - margin))


# reading

def test_a_correct_converter_reads_its_ideal_decisions():
    decisions = read(RECORD)
    assert decisions.shape == (64, 31)
    assert np.array_equal(decisions, RECORD[:, None] > THRESHOLDS[None, :])
    assert decision_errors(decisions, RECORD) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_a_correct_converter_with_6_mv_offsets_makes_no_errors(sign):
    offsets = sign * 6e-3 * (-1) ** np.arange(31)
    levels = np.concatenate([RECORD, ALTERNATING])
    decisions = read(levels, offsets=offsets)
    assert decision_errors(decisions, levels) == 0
    # the same offsets are wrong inside the guard, so the record does reach them
    assert np.count_nonzero(decisions != (levels[:, None] > THRESHOLDS[None, :])) > 0


def test_an_output_settled_before_the_clock_fall_is_read_on_time():
    # 25 ns into the period of its sample lies after the next CLK rise and before its fall
    levels = np.concatenate([RECORD, ALTERNATING])
    assert decision_errors(read(levels, changes={16: PERIOD + 5e-9}), levels) == 0


def test_a_late_comparator_is_read_at_its_previous_decision():
    decisions = read(ALTERNATING, changes={16: PERIOD + 11e-9})
    # the first sample finds the output still at its start, low, which agrees with nothing above
    assert list(decisions[:, 15]) == [False, True, False, True]
    assert decision_errors(decisions, ALTERNATING) == 4


def test_a_late_end_comparator_is_caught():
    decisions = read(ALTERNATING, changes={31: PERIOD + 11e-9})
    assert decision_errors(decisions, ALTERNATING) == 4
    assert decision_errors(read(ALTERNATING), ALTERNATING) == 0


# stuck comparators

@pytest.mark.parametrize("level", [0, 1])
def test_a_stuck_middle_comparator(level):
    decisions = read(RECORD, stuck={16: level})
    expected = below(RECORD, 16) if level else above(RECORD, 16)
    assert expected > 20
    assert decision_errors(decisions, RECORD) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_stuck_end_comparators(order):
    levels = ALTERNATING[::order]
    assert decision_errors(read(levels, stuck={31: 0}), levels) == 2
    assert decision_errors(read(levels, stuck={1: 1}), levels) == 2
    assert decision_errors(read(levels, stuck={1: 1, 31: 0}), levels) == 4
    # stuck on the other side, each agrees with half the samples and disagrees with the others
    assert decision_errors(read(levels, stuck={31: 1}), levels) == 2


def test_the_record_does_not_judge_the_end_comparators():
    assert decision_errors(read(RECORD, stuck={1: 1, 31: 0}), RECORD) == 0
    assert judged_comparators(RECORD) == 29


def test_the_guard_is_half_an_lsb():
    assert LSB / 2 == pytest.approx(GUARD)
    near = np.array([TOP + 9e-3, -TOP - 9e-3])
    far = np.array([TOP + 10e-3, -TOP - 10e-3])
    assert decision_errors(read(near, stuck={31: 0, 1: 1}), near) == 0
    assert decision_errors(read(far, stuck={31: 0, 1: 1}), far) == 2
    assert judged_comparators(near) == 29
    assert judged_comparators(far) == 31


@pytest.mark.parametrize("levels", [ALTERNATING, ALTERNATING[::-1], np.array([0.295, 0.295, -0.295])])
def test_end_levels_judge_every_comparator(levels):
    assert judged_comparators(levels) == 31


@pytest.mark.parametrize("levels, expected", [([0.295], 0), ([0.295, 0.1], 10), ([-0.1, 0.1], 9), ([0.0, 0.0], 0)])
def test_judged_comparators_need_both_sides(levels, expected):
    assert judged_comparators(np.array(levels)) == expected


# garbled input

def test_garbled_readings_fail():
    time, clock, outputs, sampling = waves(ALTERNATING)
    with pytest.raises(ValueError):
        captured_decisions(time, clock, outputs, np.append(sampling, time[-1]), VDD / 2)
    with pytest.raises(ValueError):
        captured_decisions(time, clock, [], sampling, VDD / 2)
    with pytest.raises(ValueError):
        captured_decisions(time, clock, [outputs[0][:-1]], sampling, VDD / 2)
    with pytest.raises(ValueError):
        captured_decisions(time, clock, outputs[0], sampling, VDD / 2)
    with pytest.raises(ValueError):
        captured_decisions(time, clock[:-1], outputs, sampling, VDD / 2)
    broken = [wave.copy() for wave in outputs]
    broken[3][100] = np.nan
    with pytest.raises(ValueError):
        captured_decisions(time, clock, broken, sampling, VDD / 2)
    with pytest.raises(ValueError):
        captured_decisions(time, clock, outputs, np.array([sampling[0], sampling[0] + 1e-12]), VDD / 2)


@pytest.mark.parametrize(
    "decisions, held",
    [
        (np.ones((4, 30), dtype=bool), ALTERNATING),
        (np.ones((3, 31), dtype=bool), ALTERNATING),
        (np.ones((4, 31)), ALTERNATING),
        (np.ones((4, 31), dtype=bool), np.array([0.295, np.nan, 0.295, -0.295])),
        (np.ones((0, 31), dtype=bool), np.array([])),
    ],
)
def test_garbled_decisions_fail(decisions, held):
    with pytest.raises(ValueError):
        decision_errors(decisions, held)


@pytest.mark.parametrize("held, guard", [(np.array([]), GUARD), (np.array([np.inf]), GUARD), (ALTERNATING, 0), (ALTERNATING, -GUARD)])
def test_garbled_judging_fails(held, guard):
    with pytest.raises(ValueError):
        judged_comparators(held, guard)
