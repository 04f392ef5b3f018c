"""Loop model tests of known answer"""

import math

import numpy as np
import pytest

from geosyn import model

# The specification's working point: Ko 60 MHz/V, Ip 20 uA, R 59 kohm, C 3.8 pF
WORKING_POINT = model.Loop(
    vdd=1.8, ip_up=20e-6, ip_down=20e-6, ip_fast_out_up=20e-6, ip_fast_out_down=20e-6,
    ip_fast_boost_up=60e-6, ip_fast_boost_down=60e-6, pump_mismatch=0.0, leak=0.0,
    r=59e3, c=3.8e-12, ch=0.0, ko_low=60e6, ko_high=60e6, v2i_pole=1e15,
    reset_pulse=200e-12, divider_delay=0.0, closure=1.24e-6, enable_delay=model.PERIOD / 2,
    fast_out_delay=4.5 * model.PERIOD, gear_end=16.5 * model.PERIOD, park_offset=0.0,
    code_hz=155.52e6, code_steps=(0.05,) * 7)

# Worked by hand for G = K (1 + s tau) / (s^2 tau), K = 8.85e6 /s, tau = 224.2 ns:
# |G| = 1 at omega^2 = 9.476e13, so fc = 1.549 MHz and PM = atan(2.182) = 65.38 deg.
HAND_CROSSOVER_HZ = 1.549e6
HAND_MARGIN_DEG = 65.38


def block_figures():
    frequencies = list(np.logspace(4, 7, 31))
    return {
        "vdd_v": 1.8, "ip_up_a": 20e-6, "ip_down_a": 20.4e-6, "ip_fast_out_up_a": 20e-6,
        "ip_fast_out_down_a": 20.4e-6, "ip_fast_boost_up_a": 60e-6, "ip_fast_boost_down_a": 61e-6,
        "pump_mismatch": 0.015, "leak_a": -1e-12, "r_ohm": 45e3, "c_f": 15e-12,
        "ch_f": 0.4e-12, "ko_low_hz_per_v": 55e6, "ko_high_hz_per_v": 50e6,
        "v2i_pole_hz": 40e6, "reset_pulse_s": 200e-12, "divider_delay_s": 0.4e-9,
        "closure_s": 1.24e-6, "enable_delay_s": 25.7e-9, "fast_out_delay_s": 231.5e-9,
        "gear_end_s": 848.8e-9,
        "park_offset_v": -5e-3, "code_hz": 157e6,
        "codes_hz": [190e6, 180e6, 171e6, 163e6, 157e6, 150e6, 144e6, 138e6],
        "noise_hz": frequencies, "cell_noise_a2_hz": [7.5e-23] * 31, "pump_noise_a2_hz": [1e-22] * 31,
        "tail_current_a": 66e-6, "resistor_noise_ratio": 1.001,
    }


def test_natural_frequency_and_damping_of_the_working_point():
    omega, damping = model.natural_frequency_damping(WORKING_POINT)
    assert omega / (2 * math.pi) == pytest.approx(1.0e6, rel=0.01)
    assert damping == pytest.approx(0.70, abs=0.01)


def test_phase_margin_without_delay_matches_the_hand_calculation():
    crossover, margin = model.crossover_margin(WORKING_POINT, delay=False)
    assert crossover == pytest.approx(HAND_CROSSOVER_HZ, rel=0.002)
    assert margin == pytest.approx(HAND_MARGIN_DEG, abs=0.1)


def test_sampling_delay_lowers_the_margin_by_half_a_period_at_crossover():
    plain = model.crossover_margin(WORKING_POINT, delay=False)
    delayed = model.crossover_margin(WORKING_POINT, delay=True)
    assert delayed[0] == pytest.approx(plain[0], rel=1e-6)
    lost = 360 * plain[0] * model.PERIOD / 2
    assert lost == pytest.approx(14.34, abs=0.05)
    assert delayed[1] == pytest.approx(plain[1] - lost, abs=0.05)


def test_shunt_capacitor_and_pole_lower_the_margin():
    plain = model.crossover_margin(WORKING_POINT, delay=False)[1]
    loaded = model.Loop(**{**WORKING_POINT.__dict__, "ch": 0.3e-12, "v2i_pole": 30e6})
    assert model.crossover_margin(loaded, delay=False)[1] < plain - 5


def test_fast_gear_on_vcap_alone_adds_integral_gain_only():
    loop = model.loop_from_blocks(block_figures())
    normal = model.crossover_margin(loop)
    fast = model.crossover_margin(loop, fast=True)
    assert fast[0] > normal[0]
    assert fast[1] < normal[1]
    high = 1e9
    ratio = abs(model.open_loop_gain(high, loop, fast=True) / model.open_loop_gain(high, loop))
    assert ratio == pytest.approx(1, abs=0.01)


def test_ring_noise_matches_the_closed_form_for_thermal_noise():
    # S_i = 4kT I / V_char gives the differential ring's 8 kT / (3 eta I V_char) (f0/df)^2
    temperature, tail, characteristic = 300.0, 100e-6, 0.2
    node = 4 * model.BOLTZMANN * temperature * tail / characteristic
    offset = 1e6
    closed = (8 / (3 * model.RING_ETA) * model.BOLTZMANN * temperature
              / (tail * characteristic) * (model.OUTPUT_HZ / offset) ** 2)
    assert model.ring_phase_noise(offset, node, tail) == pytest.approx(closed, rel=1e-9)


def test_lock_takes_longer_from_a_larger_residual():
    loop = model.loop_from_blocks(block_figures())
    stop = 2.5e-6
    times = []
    for residual in (0.0, 0.03, 0.06):
        phase = model.start_phase_for(0.0, residual, loop)
        reference, feedback = model.lock_transient(loop, [residual], [phase], stop)
        times.append(model.lock_after_closure(reference, feedback[0], stop))
    assert None not in times
    assert times[0] < times[1] < times[2]


def test_first_feedback_edge_lands_where_asked():
    loop = model.loop_from_blocks(block_figures())
    phase = model.start_phase_for(2e-9, 0.02, loop)
    reference, feedback = model.lock_transient(loop, [0.02], [phase], 3 * model.PERIOD)
    assert feedback[0][0] - reference[0] == pytest.approx(2e-9, abs=5e-12)


@pytest.mark.parametrize("key, value", [
    ("r_ohm", None), ("ko_low_hz_per_v", "fast"), ("ip_up_a", float("nan")),
    ("c_f", -15e-12), ("codes_hz", [150e6, 160e6]),
])
def test_missing_or_garbled_block_figure_fails(key, value):
    figures = block_figures()
    if value is None:
        del figures[key]
    else:
        figures[key] = value
    with pytest.raises(model.ModelError):
        model.loop_from_blocks(figures)


def test_fast_current_onto_vctrl_raises_the_proportional_gain():
    figures = block_figures()
    figures["ip_fast_out_up_a"] = figures["ip_up_a"] + 20e-6
    figures["ip_fast_out_down_a"] = figures["ip_down_a"] + 20e-6
    figures["ip_fast_boost_up_a"] -= 20e-6
    figures["ip_fast_boost_down_a"] -= 20e-6
    split = model.loop_from_blocks(figures)
    boost_only = model.loop_from_blocks(block_figures())
    high = 1e9
    ratio = abs(model.open_loop_gain(high, split, fast=True) / model.open_loop_gain(high, split))
    assert ratio == pytest.approx(2, rel=0.01)
    assert model.worst_margin(split, fast=True)[1] > model.worst_margin(boost_only, fast=True)[1] + 3
    assert model.worst_margin(split)[1] == pytest.approx(model.worst_margin(boost_only)[1])


@pytest.mark.parametrize("key, value", [("gear_end_s", 6 * model.PERIOD),
                                        ("fast_out_delay_s", 1.5 * model.PERIOD)])
def test_gear_timing_comes_from_the_logic_run(key, value):
    figures = block_figures()
    figures["ip_fast_out_up_a"], figures["ip_fast_out_down_a"] = 40e-6, 40.8e-6
    logic = model.loop_from_blocks(figures)
    figures[key] = value
    moved = model.loop_from_blocks(figures)
    residual = 0.05
    phase = model.start_phase_for(0.0, residual, logic)
    stop = 2.5e-6
    edges = []
    for loop in (logic, moved):
        reference, feedback = model.lock_transient(loop, [residual], [phase], stop)
        assert model.lock_after_closure(reference, feedback[0], stop) is not None
        edges.append(feedback[0][:20])
    assert np.max(np.abs(edges[0] - edges[1])) > 10e-12


def test_park_offset_adds_ko_times_the_offset():
    loop = model.loop_from_blocks(block_figures())
    assert model.park_residual(loop) == pytest.approx(55e6 * -5e-3 / model.OUTPUT_HZ)
    assert model.park_residual(loop, ko_scale=1.15) == pytest.approx(1.15 * 55e6 * -5e-3 / model.OUTPUT_HZ)


@pytest.mark.parametrize("key", [
    "enable_delay_s", "fast_out_delay_s", "gear_end_s", "park_offset_v", "pump_mismatch",
    "ip_fast_out_up_a", "ip_fast_boost_down_a", "closure_s",
])
@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "late"])
def test_missing_or_non_finite_timing_and_pump_figure_fails(key, value):
    figures = block_figures()
    if value is None:
        del figures[key]
    else:
        figures[key] = value
    with pytest.raises(model.ModelError):
        model.loop_from_blocks(figures)


@pytest.mark.parametrize("key, value", [
    ("enable_delay_s", 0.0), ("gear_end_s", -1e-9), ("gear_end_s", 10e-9), ("pump_mismatch", -0.01),
    ("ip_fast_out_up_a", 0.0), ("fast_out_delay_s", 20e-9), ("fast_out_delay_s", 900e-9),
])
def test_timing_and_pump_figure_out_of_range_fails(key, value):
    figures = block_figures()
    figures[key] = value
    with pytest.raises(model.ModelError):
        model.loop_from_blocks(figures)


@pytest.mark.parametrize("value", [0.0, 0.79, 1.26, 100.0, -1.0])
def test_resistor_noise_ratio_out_of_range_fails(value):
    figures = block_figures()
    figures["resistor_noise_ratio"] = value
    with pytest.raises(model.ModelError, match="resistor noise ratio"):
        model.noise_from_blocks(figures)


@pytest.mark.parametrize("value", [None, float("nan"), "noisy"])
def test_resistor_noise_ratio_missing_or_non_finite_fails(value):
    figures = block_figures()
    if value is None:
        del figures["resistor_noise_ratio"]
    else:
        figures["resistor_noise_ratio"] = value
    with pytest.raises(model.ModelError):
        model.noise_from_blocks(figures)


@pytest.mark.parametrize("value", [0.8, 1.0, 1.25])
def test_resistor_noise_ratio_within_range_is_taken(value):
    figures = block_figures()
    figures["resistor_noise_ratio"] = value
    assert model.noise_from_blocks(figures)["resistor_ratio"] == value
