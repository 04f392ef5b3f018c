"""Measurement tests on waveforms of known answer"""

from pathlib import Path

import numpy as np
import pytest

from geosyn import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 19.44e6
LEVEL = 0.9


def edges(name, vector, rising=True):
    waves = measure.read_waveforms(CASES / name)
    return measure.crossings(waves.time, waves[vector], LEVEL, rising)


def test_feedback_lagging_reads_positive():
    ref, fb = edges("skew_fb_lags.txt", "v(ref)"), edges("skew_fb_lags.txt", "v(fb)")
    errors = measure.phase_errors(ref, fb)
    assert np.allclose(errors, 120e-12, atol=1e-13)
    assert measure.static_phase_error(ref, fb) == pytest.approx(120e-12, abs=1e-13)


def test_feedback_leading_reads_negative():
    ref, fb = edges("skew_fb_leads.txt", "v(ref)"), edges("skew_fb_leads.txt", "v(fb)")
    errors = measure.phase_errors(ref, fb)
    assert np.allclose(errors, -310e-12, atol=1e-13)
    assert measure.static_phase_error(ref, fb) == pytest.approx(310e-12, abs=1e-13)


def test_clock_at_half_rate_shows_factor_of_two():
    rises = edges("clock_half_rate.txt", "v(clk)")
    assert measure.mean_frequency(rises, 0, 1) == pytest.approx(77.76e6, rel=1e-6)
    reference = PERIOD * (1 + np.arange(40))
    assert measure.frequency_error_ppm(rises, reference) == pytest.approx(5e5, rel=1e-4)


def test_frequency_error_in_ppm():
    period = 1 / (155.52e6 * (1 + 300e-6))
    rises = period * np.arange(300)
    reference = PERIOD * np.arange(30)
    assert measure.frequency_error_ppm(rises, reference) == pytest.approx(300, rel=1e-3)


def test_worst_duty_below_half():
    waves = measure.read_waveforms(CASES / "duty_worst_42.txt")
    assert measure.worst_duty_cycle(waves.time, waves["v(clk)"], LEVEL) == pytest.approx(42, abs=1e-3)


def test_worst_duty_above_half():
    waves = measure.read_waveforms(CASES / "duty_worst_56_5.txt")
    assert measure.worst_duty_cycle(waves.time, waves["v(clk)"], LEVEL) == pytest.approx(56.5, abs=1e-3)


def test_ripple_takes_largest_of_last_periods():
    waves = measure.read_waveforms(CASES / "ripple_6mv.txt")
    ref = measure.crossings(waves.time, waves["v(ref)"], LEVEL)
    assert measure.ripple(waves.time, waves["v(vctrl)"], ref) == pytest.approx(6e-3, abs=1e-6)


def test_lock_at_known_cycle():
    ref, fb = edges("lock_at_cycle_24.txt", "v(ref)"), edges("lock_at_cycle_24.txt", "v(fb)")
    assert measure.lock_time(ref, fb, start=0.0) == pytest.approx(25 * PERIOD, abs=1e-12)
    assert measure.lock_time(ref, fb, start=0.0, cycles=30) is None


def test_lock_that_slips_counts_from_the_last_run():
    ref, fb = edges("relock_at_cycle_48.txt", "v(ref)"), edges("relock_at_cycle_48.txt", "v(fb)")
    assert measure.lock_time(ref, fb, start=0.0) == pytest.approx(49 * PERIOD, abs=1e-12)
    assert measure.lock_time(ref, fb, start=0.0, cycles=31) == pytest.approx(70 * PERIOD, abs=1e-12)
    assert measure.lock_time(ref, fb, start=0.0, cycles=32) is None


def test_lock_lost_at_the_end_is_no_lock():
    ref, fb = edges("relock_at_cycle_48.txt", "v(ref)"), edges("relock_at_cycle_48.txt", "v(fb)")
    assert measure.lock_time(ref[:36], fb[:36], start=0.0) is None
    assert measure.lock_time(ref[:34], fb[:34], start=0.0) == pytest.approx(25 * PERIOD, abs=1e-12)


def test_lock_ignores_a_last_edge_whose_feedback_is_still_to_come():
    ref, fb = edges("relock_at_cycle_48.txt", "v(ref)"), edges("relock_at_cycle_48.txt", "v(fb)")
    end = ref[59] + 0.1e-9
    assert measure.lock_time(ref[:60], fb[:59], start=0.0) is None
    assert measure.lock_time(ref[:60], fb[:59], start=0.0, end=end) == pytest.approx(49 * PERIOD, abs=1e-12)


def test_power_from_supply_current():
    time = np.linspace(0, 1e-6, 101)
    current = np.full(101, -1e-3)
    assert measure.mean_power(time, current, 1.8, 0, 1e-6) == pytest.approx(1.8e-3)


def test_truncated_file_fails():
    with pytest.raises(measure.WaveformError, match="truncated"):
        measure.read_waveforms(CASES / "truncated.txt")


def test_short_run_fails_as_truncated():
    with pytest.raises(measure.WaveformError, match="truncated"):
        measure.read_waveforms(CASES / "skew_fb_lags.txt", stop=5e-6)


def test_garbled_file_fails():
    with pytest.raises(measure.WaveformError, match="not a number"):
        measure.read_waveforms(CASES / "garbled.txt")


def test_missing_vector_fails():
    waves = measure.read_waveforms(CASES / "skew_fb_lags.txt")
    with pytest.raises(measure.WaveformError, match="no vector"):
        waves["v(vctrl)"]


def test_period_step_longer_after():
    fb = PERIOD * np.arange(20)
    fb[11:] += 60e-12
    assert measure.period_step(fb, at=10.5 * PERIOD) == pytest.approx(60e-12, abs=1e-15)


def test_period_step_shorter_second_period_wins():
    fb = PERIOD * np.arange(20)
    fb[11:] += 20e-12
    fb[12:] -= 100e-12
    assert measure.period_step(fb, at=10.5 * PERIOD) == pytest.approx(-100e-12, abs=1e-15)


def test_period_step_needs_edges_both_sides():
    with pytest.raises(measure.WaveformError, match="after"):
        measure.period_step(PERIOD * np.arange(12), at=10.5 * PERIOD)
    with pytest.raises(measure.WaveformError, match="before"):
        measure.period_step(PERIOD * np.arange(12), at=0.5 * PERIOD)


def test_clock_counts_find_a_missed_edge():
    clock = PERIOD / 8 * (np.arange(160) + 0.5)
    clock = np.delete(clock, 44)
    fb = PERIOD * np.arange(21)
    counts = measure.clock_counts(fb, clock, start=-1e-9)
    assert counts[5] == 7
    assert np.count_nonzero(counts != 8) == 1


def test_clock_counts_need_feedback_edges():
    with pytest.raises(measure.WaveformError, match="feedback edges"):
        measure.clock_counts([1e-6], PERIOD / 8 * np.arange(100), start=0.0)
