"""Loop model against the transistor loop"""

import os
import sys
from pathlib import Path

from geosyn import blocks, measure, model, post, spice

LOOP_DECK = Path("benches/agreement.sp")
LOOP_STOP_S = 3.2e-6


def transistor_loop(header, netlist, folder):
    """Figures of the whole loop on transistors, run to 3.2 us, and the run's
    end counted from closure"""
    spice.simulate(LOOP_DECK, header, netlist, folder)
    waves = measure.read_waveforms(folder / "loop.txt", stop=LOOP_STOP_S)
    vdd = float(os.environ["SIGNOFF_VDD"])
    closure = measure.first_crossing(waves.time, waves["v(cal_done)"], vdd / 2)
    return post.loop_figures(waves, vdd), waves.stop - closure


def model_lock(figures, residual, first_error, stop):
    """Model lock time after closure from the transistor loop's start, judged
    to the same end of run"""
    loop = model.loop_from_blocks(figures)
    phase = model.start_phase_for(first_error, residual, loop)
    reference, feedback = model.lock_transient(loop, [residual], [phase], stop)
    return model.lock_after_closure(reference, feedback[0], stop)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        sys.exit(f"agreement: needs {error} from signoff")

    print("agreement: running the block benches", flush=True)
    runs = blocks.Blocks(header, netlist, folder / "blocks", report=lambda line: print(line, flush=True))
    try:
        figures = runs.run()
    except (spice.SpiceError, blocks.BlockError, KeyError) as error:
        sys.exit(f"agreement: a block run failed: {error}")
    print("agreement: running the transistor loop to 3.2 us", flush=True)
    try:
        loop, stop = transistor_loop(header, netlist, folder / "loop")
    except (spice.SpiceError, measure.WaveformError) as error:
        sys.exit(f"agreement: the transistor loop failed: {error}")
    if not loop["locked"]:
        sys.exit("agreement: the transistor loop does not lock within 3.2 us")

    closure = loop["cal_end_us"] * 1e-6
    transistor = loop["lock_time_us"] * 1e-6 - closure
    residual = loop["residual_pct"] / 100
    first_error = loop["first_error_ns"] * 1e-9
    print("agreement: running the model from the same start", flush=True)
    predicted = model_lock(figures, residual, first_error, stop)
    if predicted is None:
        sys.exit("agreement: the model does not lock within 3.2 us")

    print(f"residual_pct = {residual * 100:.6g}")
    print(f"first_error_ns = {first_error * 1e9:.6g}")
    print(f"transistor_lock_us = {transistor * 1e6:.6g}")
    print(f"model_lock_us = {predicted * 1e6:.6g}")
    print(f"lock_time_error_pct = {abs(predicted / transistor - 1) * 100:.6g}")


if __name__ == "__main__":
    main()
