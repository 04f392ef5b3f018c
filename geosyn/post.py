"""Bench post scripts"""

import os
import sys
from pathlib import Path

import numpy as np

from geosyn import measure

LOOP_STOP_S = 5e-6
PERIOD = 1 / measure.REFERENCE_HZ


def loop_figures(waves, vdd):
    """Figures of the whole-loop transient"""
    level = vdd / 2
    time = waves.time
    reference = measure.crossings(time, waves["v(ref)"], level)
    feedback = measure.crossings(time, waves["v(xdut.fb)"], level)
    clock = measure.crossings(time, waves["v(clk_out)"], level)
    reset = measure.first_crossing(time, waves["v(rst_n)"], level)
    closure = measure.first_crossing(time, waves["v(cal_done)"], level)
    enable = measure.first_crossing(time, waves["v(xdut.en)"], level)

    figures = {}
    locked = measure.lock_time(reference, feedback, reset, end=time[-1])
    # print an unlocked loop as the whole run, so the row reads as a miss
    figures["lock_time_us"] = (locked if locked is not None else time[-1] - reset) * 1e6
    figures["locked"] = 0 if locked is None else 1
    figures["phase_error_ps"] = measure.static_phase_error(reference, feedback) * 1e12
    figures["ripple_mv"] = measure.ripple(time, waves["v(xdut.vctrl)"], reference) * 1e3
    figures["duty_pct"] = measure.worst_duty_cycle(time, waves["v(clk_out)"], level)
    figures["freq_error_ppm"] = measure.frequency_error_ppm(clock, reference)
    figures["power_mw"] = measure.mean_power(time, waves["i(vdd)"], vdd,
                                             reference[-21], reference[-1]) * 1e3

    code = 0
    for bit in range(3):
        trim = np.interp(closure + PERIOD, time, waves[f"v(xdut.trim{bit})"])
        code |= int(trim > level) << bit
    figures["code"] = code
    figures["cal_end_us"] = (closure - reset) * 1e6

    parked = (time >= reset + 4 * PERIOD) & (time <= closure)
    if not np.any(parked):
        raise measure.WaveformError("calibration closed before its first window")
    figures["park_error_mv"] = float(np.max(np.abs(waves["v(xdut.vctrl)"][parked] - level))) * 1e3

    closed = time >= closure
    figures["vctrl_low_v"] = float(np.min(waves["v(xdut.vctrl)"][closed]))
    figures["vctrl_high_v"] = float(np.max(waves["v(xdut.vctrl)"][closed]))
    counts = measure.clock_counts(feedback, clock, closure)
    figures["divider_miscounts"] = int(np.count_nonzero(counts != 8))
    after = clock[clock > closure]
    if after.size < 2:
        raise measure.WaveformError("clk_out stops after closure")
    figures["clk_low_mhz"] = 1e-6 / float(np.max(np.diff(after)))

    # The loop first compares at the reference edge one period after closure, so
    # until then the ring runs the chosen code with vctrl still near VDD/2.
    figures["residual_pct"] = (measure.mean_frequency(clock, closure + 2e-9, closure + PERIOD)
                               / measure.OUTPUT_HZ - 1) * 100

    gear_change = measure.crossings(time, waves["v(xdut.fast)"], level, rising=False)
    gear_change = gear_change[gear_change > closure]
    if gear_change.size == 0:
        raise measure.WaveformError("fast never falls after closure")
    figures["gear_step_ps"] = measure.period_step(feedback, gear_change[0]) * 1e12
    figures["gear_change_us"] = (gear_change[0] - reset) * 1e6

    first_reference = reference[reference > enable]
    if first_reference.size == 0:
        raise measure.WaveformError("no reference edge after en rose")
    first_feedback = feedback[feedback > enable - PERIOD / 2]
    if first_feedback.size == 0:
        raise measure.WaveformError("no feedback edge after en rose")
    figures["first_error_ns"] = (first_feedback[0] - first_reference[0]) * 1e9
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] != "loop":
        sys.exit("usage: python -m geosyn.post loop")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'loop.txt'}", file=sys.stderr)
    waves = measure.read_waveforms(folder / "loop.txt", stop=LOOP_STOP_S)
    for name, value in loop_figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
