import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from regeneration import (  # noqa: E402
    balanced_point,
    device_lines,
    fit_regeneration,
    latch_edges,
    model_path,
    region,
    separation,
    vt_sigma,
    unresolved_at_edge,
    unresolved_band,
    unresolved_probability,
)

VDD = 1.2
TAU = 0.2e-9


def pulse(rise, fall, step=5e-12, stop=20e-9):
    time = np.arange(0, stop, step)
    return time, np.where((time >= rise) & (time < fall), VDD, 0.0)


def diverging(start, initial, tau=TAU, step=2e-12, stop=20e-9):
    """Decision nodes about 0.5 V that part from start as initial times exp(t / tau), clipped to the rails."""
    time = np.arange(0, stop, step)
    split = np.where(time > start, initial * np.exp(np.clip((time - start) / tau, 0, 50)), initial)
    split = np.clip(split, -VDD, VDD)
    return time, np.clip(0.5 + split / 2, 0, VDD), np.clip(0.5 - split / 2, 0, VDD)


# LATCH's edges

def test_latch_edges_of_a_pulse():
    time, latch = pulse(13.5e-9, 17.5e-9)
    rise, fall = latch_edges(time, latch, VDD)
    assert rise == pytest.approx(13.5e-9, abs=6e-12)
    assert fall == pytest.approx(17.5e-9, abs=6e-12)


def test_latch_edges_fail_without_a_rise_or_a_fall():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(ValueError):
        latch_edges(time, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        latch_edges(time, np.where(time > 13.5e-9, VDD, 0.0), VDD)


# decision time

def test_separation_times_a_known_divergence_either_way():
    # the nodes come half a supply apart after tau ln(0.6 / 1e-3) from the start
    expected = TAU * math.log(0.6 / 1e-3)
    for sign in (1, -1):
        time, positive, negative = diverging(14e-9, sign * 1e-3)
        delay, decided = separation(time, positive, negative, VDD, 14e-9, 18e-9)
        assert delay == pytest.approx(expected, abs=5e-12)
        assert decided == sign


def test_separation_is_unresolved_when_the_window_ends_first():
    time, positive, negative = diverging(14e-9, -1e-9)
    delay, decided = separation(time, positive, negative, VDD, 14e-9, 17e-9)
    assert delay is None
    assert decided == -1


def test_separation_fails_on_a_garbled_record():
    time, positive, negative = diverging(14e-9, 1e-3)
    with pytest.raises(ValueError):
        separation(time, positive[:-3], negative, VDD, 14e-9, 18e-9)
    with pytest.raises(ValueError):
        separation(time, positive, negative, VDD, 14e-9, 25e-9)


# fit

def delays_for(inputs, tau=TAU, intercept=1e-9):
    return [intercept - tau * math.log(abs(value)) for value in inputs]


def test_fit_recovers_the_time_constant_and_intercept():
    inputs = [1e-3, -1e-3, 1e-4, -1e-4, 1e-5, -1e-5]
    tau, intercept, residual = fit_regeneration(inputs, delays_for(inputs))
    assert tau == pytest.approx(TAU, rel=1e-6)
    assert intercept == pytest.approx(1e-9, rel=1e-6)
    assert residual < 1e-15


def test_fit_is_the_same_in_either_order():
    inputs = [1e-3, 3e-4, 1e-4, 3e-5]
    delays = delays_for(inputs, tau=0.43e-9)
    forward = fit_regeneration(inputs, delays)
    backward = fit_regeneration(inputs[::-1], delays[::-1])
    assert forward[0] == pytest.approx(0.43e-9, rel=1e-6)
    assert backward[0] == pytest.approx(forward[0], rel=1e-9)


def test_fit_leaves_out_unresolved_points():
    inputs = [1e-3, 1e-4, 1e-5, 1e-6]
    delays = delays_for(inputs)
    delays[-1] = None
    assert fit_regeneration(inputs, delays)[0] == pytest.approx(TAU, rel=1e-6)


def test_fit_fails_with_too_few_or_too_close_points():
    with pytest.raises(ValueError):
        fit_regeneration([1e-3, 1e-4, 1e-5], [1e-9, None, None])
    inputs = [1e-3, 0.9e-3, 0.8e-3]
    with pytest.raises(ValueError):
        fit_regeneration(inputs, delays_for(inputs))


def test_fit_fails_when_decisions_do_not_slow_or_lengths_differ():
    inputs = [1e-3, 1e-4, 1e-5]
    with pytest.raises(ValueError):
        fit_regeneration(inputs, delays_for(inputs, tau=-TAU))
    with pytest.raises(ValueError):
        fit_regeneration(inputs, delays_for(inputs)[:2])
    with pytest.raises(ValueError):
        fit_regeneration([1e-3, 0.0, 1e-5], [1e-9, 2e-9, 3e-9])


# band and probability

def test_band_is_the_input_whose_decision_takes_the_window():
    # an input of 10 uV decides 4 ns after LATCH on this line
    intercept = 4e-9 + TAU * math.log(10e-6)
    assert unresolved_band(TAU, intercept, 4e-9) == pytest.approx(10e-6, rel=1e-9)
    assert unresolved_band(TAU, intercept, 4e-9 + TAU) == pytest.approx(10e-6 / math.e, rel=1e-9)


def test_band_fails_on_a_time_constant_that_is_not_positive():
    with pytest.raises(ValueError):
        unresolved_band(-TAU, 1e-9, 4e-9)
    with pytest.raises(ValueError):
        unresolved_band(TAU, 1e-9, 0.0)


def test_band_at_the_edge_shrinks_by_the_sr_latch():
    assert unresolved_at_edge(10e-6, 0.5e-9, 12.5e-9) == pytest.approx(10e-6 * math.exp(-25), rel=1e-9)
    with pytest.raises(ValueError):
        unresolved_at_edge(10e-6, 0.0, 12.5e-9)


def test_probability_counts_every_threshold_on_both_sides():
    assert unresolved_probability(1e-4) == pytest.approx(31 * 2e-4 / 0.6, rel=1e-12)
    assert unresolved_probability(1.0) == 1.0
    with pytest.raises(ValueError):
        unresolved_probability(-1e-6)


# balanced point

def test_balanced_point_is_read_near_the_plateau():
    time = np.arange(0, 20e-9, 2e-12)
    rise, fall = 13.5e-9, 17.5e-9
    common = np.where(time > rise, 0.46 * (1 - np.exp(-(time - rise) / 0.5e-9)), 0.0)
    # the highest common mode in the window is the one at LATCH's fall, 8 time constants in
    highest = 1 - math.exp(-8)
    expected = rise - 0.5e-9 * math.log(1 - 0.97 * highest)
    assert balanced_point(time, common + 1e-4, common - 1e-4, rise, fall) == pytest.approx(expected, abs=5e-12)


def test_balanced_point_stops_where_the_nodes_part():
    time = np.arange(0, 20e-9, 2e-12)
    rise, fall = 13.5e-9, 17.5e-9
    common = np.where(time > rise, 0.46 * (1 - np.exp(-(time - rise) / 0.5e-9)), 0.0)
    split = np.where(time > 14.5e-9, 1.0, 0.0)
    at = balanced_point(time, common + split, common - split, rise, fall)
    assert rise < at < 14.5e-9


def test_balanced_point_fails_without_a_rise():
    time = np.arange(0, 20e-9, 2e-12)
    flat = np.full_like(time, 0.3)
    with pytest.raises(ValueError):
        balanced_point(time, flat, flat, 13.5e-9, 17.5e-9)


# devices

NETLIST = """* test
.subckt comparator VDD VSS OUT
X7 decide_p decide_n VSS VSS sg13_lv_nmos w=3u l=0.3u
X9 VSS decide_p decide_n VSS sg13_lv_nmos w=3u l=0.3u
X2 stack_p decide_n decide_p VDD sg13_lv_pmos w=3u l=0.13u
.ends
"""


def test_device_lines_match_either_orientation(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    devices = {
        "MREGEN_NP": ("decide_p", "decide_n", "vss"),
        "MREGEN_NN": ("decide_n", "decide_p", "vss"),
        "MREGEN_PP": ("decide_p", "decide_n", "stack_p"),
    }
    lines = device_lines(netlist, devices)
    assert model_path(lines["MREGEN_NP"]) == "@n.xslice.x7.nsg13_lv_nmos"
    assert model_path(lines["MREGEN_NN"]) == "@n.xslice.x9.nsg13_lv_nmos"
    assert model_path(lines["MREGEN_PP"]) == "@n.xslice.x2.nsg13_lv_pmos"


def test_device_lines_fail_on_a_missing_or_doubled_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(ValueError):
        device_lines(netlist, {"MRESET0": ("decide_p", "latch_bar", "vss")})
    netlist.write_text(NETLIST.replace("X2 stack_p", "X3 decide_p decide_n VSS VSS sg13_lv_nmos w=1u l=1u\nX2 stack_p"))
    with pytest.raises(ValueError):
        device_lines(netlist, {"MREGEN_NP": ("decide_p", "decide_n", "vss")})
    netlist.write_text("* no comparator\n")
    with pytest.raises(ValueError):
        device_lines(netlist, {"MREGEN_NP": ("decide_p", "decide_n", "vss")})


def test_vt_sigma_by_the_kit_coefficient_and_area():
    # 3.9 mV um over 0.9 um2 for the NMOS, 2.2 mV um over 2 x 2 x 0.36 um2 for the PMOS of two copies
    nmos = "X7 decide_p decide_n VSS VSS sg13_lv_nmos ad=1p w=3u l=0.3u".split()
    pmos = "X4 stack_p preamp_n latch_tail VDD sg13_lv_pmos w=2u l=0.36u m=2".split()
    assert vt_sigma(nmos) == pytest.approx(3.9e-3 / 0.9**0.5, rel=1e-9)
    assert vt_sigma(pmos) == pytest.approx(2.2e-3 / 1.44**0.5, rel=1e-9)
    with pytest.raises(ValueError):
        vt_sigma("X7 a b c d sg13_lv_nmos l=0.3u".split())
    with pytest.raises(ValueError):
        vt_sigma("X7 a b c d nokit_nmos w=1u l=0.3u".split())


def test_region_names_inversion_and_saturation():
    assert region(-0.02, 0.4, 0.09) == "weak inversion, saturated"
    assert region(0.05, 0.05, 0.1) == "moderate inversion, triode"
    assert region(0.3, -0.5, -0.2) == "strong inversion, saturated"
