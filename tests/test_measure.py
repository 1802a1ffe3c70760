import numpy as np
import pytest

from virta.measure import (
    LSB,
    code_errors,
    crossings,
    dnl,
    fit_hold,
    hold_drift,
    ideal_codes,
    ideal_sndr_db,
    inl,
    inl_lsb,
    settle_time,
    sfdr_db,
    slowest,
    sndr_db,
    thd_dbc,
    therm_margin,
    transition_levels,
    window_mean,
)

LENGTH = 64
CYCLES = 29
RATE = 50e6
FREQUENCY = CYCLES / LENGTH * RATE
AMPLITUDE = 0.3 * 10 ** (-0.5 / 20)


def tone(order, amplitude, phase=0.0, length=LENGTH, cycles=CYCLES):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * order * cycles * n / length + phase)


def nominal_times():
    return 10e-9 + np.arange(LENGTH) / RATE


def held_record(gain=1.0, delay=0.0, offset=0.0):
    return gain * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (nominal_times() + delay)) + offset


# thd

def test_thd_of_known_harmonics():
    record = tone(1, 1.0) + tone(2, 0.01, 0.3) + tone(3, 0.003, 1.1) + 0.05
    expected = 10 * np.log10(0.01**2 + 0.003**2)
    assert thd_dbc(record, CYCLES) == pytest.approx(expected, abs=0.01)


def test_thd_counts_harmonics_up_to_the_order_asked():
    record = tone(1, 1.0) + tone(2, 0.01) + tone(7, 0.02)
    assert thd_dbc(record, CYCLES) == pytest.approx(-40.0, abs=0.01)
    assert thd_dbc(record, CYCLES, harmonics=7) == pytest.approx(10 * np.log10(5e-4), abs=0.01)


def test_thd_folds_harmonics_into_the_first_zone():
    # 29/64 puts the second harmonic at bin 58, which folds to bin 6
    record = tone(1, 1.0) + 0.01 * np.sin(2 * np.pi * 6 * np.arange(LENGTH) / LENGTH)
    assert thd_dbc(record, CYCLES) == pytest.approx(-40.0, abs=0.01)


def test_thd_of_a_harmonic_on_nyquist():
    # the fifth harmonic of 3 cycles in 10 samples lands on bin 5
    n = np.arange(10)
    record = np.sin(2 * np.pi * 3 * n / 10) + 0.01 * np.cos(np.pi * n)
    assert thd_dbc(record, 3) == pytest.approx(10 * np.log10(2 * 0.01**2), abs=0.01)


def test_thd_ignores_other_bins():
    record = tone(1, 1.0) + tone(2, 0.001) + 0.1 * np.sin(2 * np.pi * 11 * np.arange(LENGTH) / LENGTH)
    assert thd_dbc(record, CYCLES) == pytest.approx(-60.0, abs=0.01)


def test_thd_rejects_a_harmonic_on_the_signal():
    with pytest.raises(ValueError):
        thd_dbc(np.sin(2 * np.pi * np.arange(4) / 4), 1, harmonics=3)


# sndr

def test_sndr_of_a_known_spur():
    record = tone(1, 1.0) + 0.01 * np.sin(2 * np.pi * 11 * np.arange(LENGTH) / LENGTH) + 0.2
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_sndr_sums_every_spur():
    n = np.arange(LENGTH)
    spurs = 0.01 * np.sin(2 * np.pi * 5 * n / LENGTH) + 0.02 * np.cos(2 * np.pi * 30 * n / LENGTH)
    expected = 10 * np.log10(1 / (0.01**2 + 0.02**2))
    assert sndr_db(tone(1, 1.0) + spurs, CYCLES) == pytest.approx(expected, abs=0.01)


def test_sndr_of_a_pure_tone_is_unbounded():
    assert sndr_db(tone(1, 1.0) + 0.3, CYCLES) > 200


# hold fit

def test_fit_returns_gain_delay_and_offset():
    fit = fit_hold(held_record(0.985, 180e-12, 2e-3), nominal_times(), FREQUENCY, AMPLITUDE)
    assert fit.gain == pytest.approx(0.985, rel=1e-4)
    assert fit.delay == pytest.approx(180e-12, abs=1e-12)
    assert fit.offset == pytest.approx(2e-3, abs=1e-6)
    assert fit.residual < 1e-9


def test_fit_returns_a_negative_delay():
    fit = fit_hold(held_record(0.5, -150e-12, -1e-3), nominal_times(), FREQUENCY, AMPLITUDE)
    assert fit.gain == pytest.approx(0.5, rel=1e-4)
    assert fit.delay == pytest.approx(-150e-12, abs=1e-12)
    assert fit.offset == pytest.approx(-1e-3, abs=1e-6)


def test_fit_residual_is_the_rms_of_what_the_sine_leaves():
    third = 1e-3 * np.sin(2 * np.pi * 3 * FREQUENCY * nominal_times())
    fit = fit_hold(held_record(1.0, 250e-12) + third, nominal_times(), FREQUENCY, AMPLITUDE)
    assert fit.residual == pytest.approx(1e-3 / np.sqrt(2), rel=1e-3)
    assert fit.delay == pytest.approx(250e-12, abs=1e-12)


# codes

def test_ideal_codes_at_thresholds_and_centres():
    assert list(ideal_codes([-0.4, -0.3, 0.0, 1e-9, 0.3, 0.4])) == [0, 0, 15, 16, 31, 31]
    centres = (np.arange(32) - 15.5) * LSB
    assert list(ideal_codes(centres)) == list(range(32))
    assert ideal_codes([10.5 * LSB])[0] == 26


def test_delayed_ideal_record_counts_no_error():
    held = held_record(0.99, 500e-12, 1e-3)
    codes = ideal_codes(held)

    # the delay alone moves some codes by more than 1 LSB from the nominal edge
    assert np.max(np.abs(codes - ideal_codes(held_record()))) > 1
    assert code_errors(codes, held) == 0


def test_codes_one_lsb_off_are_not_errors():
    held = held_record(delay=300e-12)
    codes = np.clip(ideal_codes(held + 0.9 * LSB * np.cos(np.arange(LENGTH))), 0, 31)
    assert code_errors(codes, held) == 0


@pytest.mark.parametrize("position", [0, LENGTH - 1])
def test_one_flipped_code_counts_one_error(position):
    held = held_record(delay=300e-12)
    codes = ideal_codes(held)
    codes[position] = codes[position] + 2 if codes[position] < 16 else codes[position] - 2
    assert code_errors(codes, held) == 1


def test_ideal_sndr_matches_the_ideal_quantiser():
    held = held_record(delay=2.5e-9)
    assert ideal_sndr_db(held, CYCLES) == sndr_db(ideal_codes(held), CYCLES)


def test_ideal_sndr_spans_the_planned_range_with_phase():
    # an ideal 5-bit quantiser at -0.5 dBFS gives 30.3 to 31.7 dB in this record
    sweep = [ideal_sndr_db(held_record(delay=d), CYCLES) for d in np.arange(0, 1.4e-9, 10e-12)]
    assert min(sweep) == pytest.approx(30.3, abs=0.05)
    assert max(sweep) == pytest.approx(31.7, abs=0.05)


# garbled inputs

@pytest.mark.parametrize(
    "values, cycles",
    [
        ([], 1),
        (np.full(LENGTH, np.nan), CYCLES),
        (np.append(tone(1, 1.0)[:-1], np.inf), CYCLES),
        (tone(1, 1.0), 32),
        (tone(1, 1.0), 40),
        (tone(1, 1.0), 0),
        (tone(1, 1.0), 30),
        (tone(1, 1.0), 29.0),
        (tone(1, 1.0), True),
        (tone(1, 1.0).reshape(8, 8), CYCLES),
        (["a"] * LENGTH, CYCLES),
        (np.zeros(LENGTH), CYCLES),
    ],
)
def test_garbled_records_fail(values, cycles):
    with pytest.raises(ValueError):
        sndr_db(values, cycles)
    with pytest.raises(ValueError):
        thd_dbc(values, cycles)


def test_thd_rejects_a_garbled_order():
    with pytest.raises(ValueError):
        thd_dbc(tone(1, 1.0), CYCLES, harmonics=1)
    with pytest.raises(ValueError):
        thd_dbc(tone(1, 1.0), CYCLES, harmonics=2.5)


@pytest.mark.parametrize(
    "held, times, frequency, amplitude",
    [
        (held_record()[:-1], nominal_times(), FREQUENCY, AMPLITUDE),
        (held_record(), nominal_times()[:-1], FREQUENCY, AMPLITUDE),
        ([], [], FREQUENCY, AMPLITUDE),
        (held_record()[:3], nominal_times()[:3], FREQUENCY, AMPLITUDE),
        (np.append(held_record()[:-1], np.nan), nominal_times(), FREQUENCY, AMPLITUDE),
        (held_record(), np.zeros(LENGTH), FREQUENCY, AMPLITUDE),
        (held_record(), nominal_times(), 0.0, AMPLITUDE),
        (held_record(), nominal_times(), FREQUENCY, -AMPLITUDE),
        (held_record(), nominal_times(), np.nan, AMPLITUDE),
        (held_record(), nominal_times(), FREQUENCY, None),
    ],
)
def test_garbled_fits_fail(held, times, frequency, amplitude):
    with pytest.raises(ValueError):
        fit_hold(held, times, frequency, amplitude)


@pytest.mark.parametrize(
    "codes",
    [
        np.full(LENGTH, 15.5),
        np.full(LENGTH, 32),
        np.full(LENGTH, -1),
        np.full(LENGTH, np.nan),
        np.full(LENGTH - 1, 15),
        np.full(LENGTH, True),
        [],
    ],
)
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        code_errors(codes, held_record())


@pytest.mark.parametrize("held", [[], [np.nan], [np.inf, 0.0], [[0.0, 0.1]], ["0.1"]])
def test_garbled_held_samples_fail(held):
    with pytest.raises(ValueError):
        ideal_codes(held)
    with pytest.raises(ValueError):
        ideal_sndr_db(held, 1)


# crossings, hold drift and thermometer margin

def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 1.75, 2.25, 3.75])
    assert crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_crossings_of_a_flat_wave_are_none():
    assert crossings([0.0, 1.0, 2.0], [0.2, 0.3, 0.2], 0.5).size == 0


def test_hold_drift_of_a_known_droop():
    time = np.linspace(0, 40e-9, 401)
    held = 0.1 - 1e5 * time
    starts = np.array([10.6e-9, 30.6e-9])
    ends = np.array([13e-9, 33e-9])
    assert hold_drift(time, held, starts, ends) == pytest.approx(2.4e-4, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_hold_drift_takes_the_largest_window_in_either_order(order):
    time = np.linspace(0, 40e-9, 401)
    held = np.where(time < 20e-9, 1e4 * time, 2e-4 + 3e5 * (time - 20e-9))
    starts = np.array([10.6e-9, 30.6e-9])[list(order)]
    ends = np.array([13e-9, 33e-9])[list(order)]
    assert hold_drift(time, held, starts, ends) == pytest.approx(7.2e-4, rel=1e-6)


def clock_wave(periods=3, period=20e-9, edge=0.1e-9, vdd=1.2):
    """CLK high for the first half of each period, with linear edges centred on each half."""
    time, value = [0.0], [vdd]
    for n in range(periods):
        start = n * period
        if n:
            time += [start - edge / 2, start + edge / 2]
            value += [0.0, vdd]
        time += [start + period / 2 - edge / 2, start + period / 2 + edge / 2]
        value += [vdd, 0.0]
    time.append(periods * period)
    value.append(0.0)
    return np.array(time), np.array(value)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_therm_margin_takes_the_latest_change_in_either_order(order):
    time, clock = clock_wave()
    changes = np.array([17.93e-9, 34.6e-9])[list(order)]
    # taken at the falls at 30 ns and 50 ns, 12.07 ns and 15.4 ns later
    assert therm_margin(time, clock, 0.6, changes, [13.5e-9, 33.5e-9]) == pytest.approx(12.07e-9, abs=1e-13)


def test_a_change_after_the_fall_that_takes_it_gives_a_negative_margin():
    time, clock = clock_wave()
    assert therm_margin(time, clock, 0.6, [30.5e-9], [13.5e-9, 33.5e-9]) == pytest.approx(-0.5e-9, abs=1e-13)


@pytest.mark.parametrize("changes, latch", [
    ([12e-9], [13.5e-9]),
    ([54e-9], [53.5e-9]),
    ([], [13.5e-9]),
    ([float("nan")], [13.5e-9]),
    (["14n"], [13.5e-9]),
    ([14e-9], []),
])
def test_garbled_margins_fail(changes, latch):
    time, clock = clock_wave()
    with pytest.raises(ValueError):
        therm_margin(time, clock, 0.6, changes, latch)


def test_a_garbled_clock_fails_the_margin():
    time, clock = clock_wave()
    with pytest.raises(ValueError):
        therm_margin(time[::-1], clock, 0.6, [14e-9], [13.5e-9])
    with pytest.raises(ValueError):
        therm_margin(time, clock[:-1], 0.6, [14e-9], [13.5e-9])


@pytest.mark.parametrize("time, held, starts, ends", [
    ([0.0, 1.0, 2.0], [0.0, 0.1], [0.5], [1.5]),
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], [1.5], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], [0.5], [2.5]),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 0.2], [0.5], [1.5]),
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], [0.5, 0.6], [1.5]),
])
def test_garbled_drifts_fail(time, held, starts, ends):
    with pytest.raises(ValueError):
        hold_drift(time, held, starts, ends)


def test_garbled_crossings_fail():
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# averages and settling

def test_window_mean_of_a_ramp_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert window_mean(time, 2 * time, 0.5, 2.5) == pytest.approx(3.0)


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 20e-9, 20001)
    current = 20e-6 * (1 - np.exp(-time / 1e-9))
    assert settle_time(time, current, 20e-6, 0.0, 19e-9) == pytest.approx(1e-9 * np.log(20), rel=1e-4)


def test_settle_time_of_a_negative_current_and_a_late_start():
    time = np.linspace(0, 20e-9, 20001)
    current = np.where(time < 5e-9, -2e-6, -20e-6 * (1 - 0.9 * np.exp(-(time - 5e-9) / 2e-9)))
    assert settle_time(time, current, -20e-6, 5e-9, 19e-9) == pytest.approx(2e-9 * np.log(18), rel=1e-4)


def test_a_current_that_never_settles_gives_the_window():
    time = np.linspace(0, 20e-9, 201)
    assert settle_time(time, np.full(time.size, 15e-6), 20e-6, 2e-9, 11.5e-9) == pytest.approx(9.5e-9)


def test_a_current_already_settled_gives_zero():
    time = np.linspace(0, 20e-9, 201)
    assert settle_time(time, np.full(time.size, 19.5e-6), 20e-6, 2e-9, 11.5e-9) == 0.0


@pytest.mark.parametrize("times, expected", [([1e-9, 3e-9, 2e-9], (1, 3e-9)), ([3e-9, 1e-9, 2e-9], (0, 3e-9))])
def test_slowest_in_either_order(times, expected):
    assert slowest(times) == (expected[0], pytest.approx(expected[1]))


@pytest.mark.parametrize("time, values, target, start, stop", [
    ([0.0, 1.0, 2.0], [1.0, 1.0], 1.0, 0.5, 1.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, 0.5, 1.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 1.5, 0.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 0.5, 2.5),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.0, 0.5, 1.5),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], 1.0, 0.5, 1.5),
])
def test_garbled_settling_fails(time, values, target, start, stop):
    with pytest.raises(ValueError):
        settle_time(time, values, target, start, stop)
    if target != 0:
        with pytest.raises(ValueError):
            window_mean(time, values, start, stop)


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        slowest([])


# transfer curve

def ideal_ramp(transitions, step=LSB / 32, reach=0.34):
    levels = np.arange(-reach, reach + step / 2, step)
    codes = np.sum(levels[:, None] > np.asarray(transitions)[None, :], axis=1)
    return levels, codes


IDEAL = (np.arange(1, 32) - 16) * LSB


def test_transitions_of_an_ideal_ramp():
    levels, codes = ideal_ramp(IDEAL)
    assert transition_levels(levels, codes) == pytest.approx(IDEAL, abs=LSB / 64)


def test_inl_of_one_moved_transition():
    moved = IDEAL.copy()
    moved[9] += 0.4 * LSB
    levels, codes = ideal_ramp(moved)
    found = inl(transition_levels(levels, codes))
    # the best-fit line takes a little of the move, 0.4 of an LSB over 31 points
    assert found[9] == pytest.approx(0.4 - 0.4 / 31, abs=0.03)
    assert inl_lsb(transition_levels(levels, codes)) == pytest.approx(0.4, abs=0.03)


def test_inl_ignores_gain_and_offset():
    levels, codes = ideal_ramp(1.05 * IDEAL + 3e-3)
    assert inl_lsb(transition_levels(levels, codes)) < 0.02


def test_inl_picks_the_worst_in_either_order():
    first, second = IDEAL.copy(), IDEAL.copy()
    first[4] += 0.3 * LSB
    first[20] -= 0.6 * LSB
    second[4] -= 0.6 * LSB
    second[20] += 0.3 * LSB
    for moved in (first, second):
        assert inl_lsb(moved) == pytest.approx(0.6, abs=0.05)


def test_dnl_of_a_wide_code():
    moved = IDEAL.copy()
    moved[15:] += 0.5 * LSB
    found = dnl(moved)
    assert found[14] == pytest.approx(0.5, abs=0.05)
    assert abs(found[13]) < 0.05


def test_transitions_reject_a_garbled_ramp():
    levels, codes = ideal_ramp(IDEAL)
    with pytest.raises(ValueError):
        transition_levels(levels[::-1], codes)
    with pytest.raises(ValueError):
        transition_levels(levels[:-1], codes)
    with pytest.raises(ValueError):
        transition_levels(levels[200:], codes[200:])
    with pytest.raises(ValueError):
        transition_levels(levels, np.where(codes == 5, 40, codes))
    with pytest.raises(ValueError):
        transition_levels(np.append(levels[:-1], np.nan), codes)
    with pytest.raises(ValueError):
        inl_lsb(IDEAL[:30])
    with pytest.raises(ValueError):
        inl_lsb(IDEAL[::-1])


# sfdr

def test_sfdr_of_a_known_spur():
    record = tone(1, 1.0) + tone(3, 0.01, 0.4) + tone(5, 0.003) + 0.2
    assert sfdr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_sfdr_finds_the_largest_spur_in_either_order():
    first = tone(1, 1.0) + tone(2, 0.02) + tone(3, 0.005)
    second = tone(1, 1.0) + tone(2, 0.005) + tone(3, 0.02)
    for record in (first, second):
        assert sfdr_db(record, CYCLES) == pytest.approx(-20 * np.log10(0.02), abs=0.01)


def test_sfdr_of_a_quantised_record():
    n = np.arange(4096)
    codes = np.round(15.5 + 15.5 * np.sin(2 * np.pi * 1857 * n / 4096))
    # a 5-bit quantiser near full scale leaves spurs some 40 dB down
    assert 35 < sfdr_db(codes, 1857) < 50


def test_sfdr_rejects_a_garbled_record():
    with pytest.raises(ValueError):
        sfdr_db(tone(1, 1.0)[:40], CYCLES)
    with pytest.raises(ValueError):
        sfdr_db(np.append(tone(1, 1.0)[:-1], np.inf), CYCLES)
    with pytest.raises(ValueError):
        sfdr_db(tone(1, 1.0), 32)
    with pytest.raises(ValueError):
        sfdr_db(np.zeros(LENGTH), CYCLES)
