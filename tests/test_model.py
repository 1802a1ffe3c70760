import numpy as np
import pytest

from virta import measure, model, trim

IDEAL = measure.THRESHOLDS
UNIT = 1e-3


@pytest.fixture
def run(tmp_path):
    assert model.VVP.is_file(), f"{model.VVP} is missing, run make build/model.vvp"
    return model.Model(tmp_path)


def transitions(run, converter, codes):
    return model.transitions(run, [converter], [codes], model.ramp(measure.LSB / 64))[0]


def test_ideal_converter_at_code_8(run):
    found = transitions(run, model.Converter(), np.full(31, 8))
    # code 8 lowers every threshold by one unit
    assert found - IDEAL == pytest.approx(np.full(31, -UNIT), abs=measure.LSB / 128)
    assert measure.inl_lsb(found) < 0.01


def test_offsets_and_trim_move_the_transitions(run):
    offsets = np.linspace(-6e-3, 6e-3, 31)
    codes = np.arange(31) % 16
    converter = model.Converter(offsets)
    expected = IDEAL + offsets - (2 * codes - 15) * UNIT
    assert transitions(run, converter, codes) == pytest.approx(expected, abs=measure.LSB / 128)


def test_search_finds_the_code_above_the_test_input(run):
    # offsets that fall between code boundaries, so rounding picks no side
    offsets = np.linspace(-12e-3, 12e-3, 31) + 0.13e-3
    codes = model.search(run, [model.Converter(offsets)])[0]
    # the smallest code whose threshold lies below the test input, one unit above the tap
    expected = [min([c for c in range(16) if o - (2 * c - 15) * UNIT < trim.TEST_INPUT_ABOVE_TAP] or [15]) for o in offsets]
    assert list(codes) == expected


def test_search_saturates_beyond_the_range(run):
    offsets = np.zeros(31)
    offsets[0], offsets[30] = 40e-3, -40e-3
    codes = model.search(run, [model.Converter(offsets)])[0]
    assert codes[0] == 15 and codes[30] == 0


def test_a_larger_step_at_use_leaves_the_expected_residual(run):
    offsets = np.zeros(31)
    offsets[4] = 7.3e-3
    offsets[20] = -5.6e-3
    searched = model.Converter(offsets)
    used = model.Converter(offsets, weights=model.binary_weights(1.2 * UNIT))
    codes = model.search(run, [searched])[0]
    assert codes[4] == 11 and codes[20] == 5
    residual = transitions(run, used, codes) - IDEAL
    # 7.3 mV less 7 units of 1.2 mV, and -5.6 mV less -5 units of 1.2 mV
    assert residual[4] == pytest.approx(7.3e-3 - 8.4e-3, abs=measure.LSB / 128)
    assert residual[20] == pytest.approx(-5.6e-3 + 6.0e-3, abs=measure.LSB / 128)


def test_each_code_belongs_to_its_own_sample(run):
    # code centres in an order whose neighbours differ, in two jobs back to back
    order = (7 * np.arange(32)) % 32
    levels = (order - 15.5) * measure.LSB
    first, second = run.run([("levels", levels), ("levels", levels[::-1])])
    assert list(first.codes) == list(order)
    assert list(second.codes) == list(order[::-1])
    assert list(first.therm.sum(axis=1)) == list(order)
    assert list(second.therm.sum(axis=1)) == list(order[::-1])


@pytest.mark.parametrize("delay", [150e-12, -150e-12])
def test_hold_gain_and_delay_of_a_sine(run, delay):
    frequency = 29 / 64 * 50e6
    amplitude = 0.28
    converter = model.Converter(hold_gain=1.03, sampling_delay=delay, hold_offset=2e-3)
    record = run.run([("parameters", converter), ("sine", 64, amplitude, frequency, 0.1)])[0]
    n = np.arange(64)
    held = 1.03 * amplitude * np.sin(2 * np.pi * frequency * (n / 50e6 + delay) + 0.1) + 2e-3
    expected = np.sum(held[:, None] > (IDEAL - UNIT)[None, :], axis=1)
    assert np.array_equal(record.codes, expected)
    wrong_delay = np.sum((held - 1.03 * amplitude * 2 * np.pi * frequency * delay
                          * np.cos(2 * np.pi * frequency * n / 50e6 + 0.1))[:, None] > (IDEAL - UNIT)[None, :], axis=1)
    assert not np.array_equal(record.codes, wrong_delay)


def test_a_short_wake_scales_the_trim(run):
    wake_delay, standby = 30.0, 0.5
    converter = model.Converter(wake_delay=wake_delay * 1e-9, standby_share=standby)
    found = transitions(run, converter, np.full(31, 15))
    # the tail current rises from half with a time constant of 10 ns from WAKE at 8.05 ns,
    # and the preamplifier integrates it from the sampling edge at 10.05 ns to LATCH at 13.55 ns
    tau = wake_delay / 3
    start, stop = 10.05 - 8.05, 13.55 - 8.05
    charge = (stop - start) - (1 - standby) * tau * (np.exp(-start / tau) - np.exp(-stop / tau))
    awake = charge / (stop - start)
    assert found - IDEAL == pytest.approx(np.full(31, -15 * UNIT / awake), abs=measure.LSB / 128)


def test_the_model_rejects_garbled_results():
    with pytest.raises(ValueError):
        model.parse("0 0 7fffffff 31\n0 1 7fffxfff 31\n", [2])
    with pytest.raises(ValueError):
        model.parse("0 0 7fffffff 31\n", [2])
    with pytest.raises(ValueError):
        model.parse("0 0 7fffffff x\n", [1])
    with pytest.raises(ValueError):
        model.parse("0 0 7fffffff 31 extra\n", [1])
    with pytest.raises(ValueError):
        model.parse("0 0 7fffffff 31\n1 0 0 0\n", [1])


def test_the_model_fails_on_a_bad_job(run, tmp_path):
    with pytest.raises(ValueError):
        run.run([("trim", np.full(30, 8))])
    with pytest.raises(ValueError):
        run.run([("levels", [0.0, np.nan])])
    with pytest.raises(ValueError):
        model.Converter(offsets=np.zeros(30))
    with pytest.raises(FileNotFoundError):
        model.Model(tmp_path, vvp=tmp_path / "missing.vvp")


def test_the_model_fails_on_an_unknown_parameter(run, tmp_path):
    class Garbled(model.Converter):
        def text(self):
            return "hold_gain 1.0\nhold_gian 1.0\n"

    with pytest.raises(RuntimeError):
        run.run([("parameters", Garbled()), ("levels", [0.0])])
