"""Datasheet curves"""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from geosyn import measure, model  # noqa: E402

SWEEP_START_S = 80e-9
LEVEL_S = 40e-9
LEVELS = 9
SETTLE_S = 15e-9
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def model_run(run):
    """Figures of a model bench run and the loop they give"""
    data = json.loads(Path(run).read_text())
    return data, model.loop_from_blocks(data["blocks"])


def tuning_curves(path, vdd):
    """Frequency of each code at each vctrl level of the tuning bench, in MHz"""
    waves = measure.read_waveforms(path, stop=SWEEP_START_S + 8 * LEVELS * LEVEL_S)
    rises = measure.crossings(waves.time, waves["v(clk)"], vdd / 2)
    control = np.empty((8, LEVELS))
    frequency = np.empty((8, LEVELS))
    for code in range(8):
        for level in range(LEVELS):
            start = SWEEP_START_S + (code * LEVELS + level) * LEVEL_S
            inside = rises[(rises > start + SETTLE_S) & (rises < start + LEVEL_S)]
            # Leave a gap where the ring is too slow for one period in the level
            if inside.size < 2:
                print(f"{path}: code {code} at level {level} gives fewer than two clk rises")
                frequency[code, level] = np.nan
            else:
                frequency[code, level] = (inside.size - 1) / (inside[-1] - inside[0]) / 1e6
            control[code, level] = np.interp(start + LEVEL_S - 1e-9, waves.time,
                                             waves["v(vctrl)"])
    return control, frequency


def plot_tuning(folders, output):
    corners = list(folders)
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(3.2 * len(corners), 3.6),
                                dpi=90)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        vdd = CORNER_VDD[corner]
        path = Path(folders[corner]) / "spec" / "tuning" / corner / "tuning.txt"
        control, frequency = tuning_curves(path, vdd)
        for code in range(8):
            axis.plot(control[code], frequency[code], lw=0.9, label=f"code {code}")
        axis.axvspan(vdd / 2 - 0.25, vdd / 2 + 0.25, color="0.92")
        axis.axhline(155.52, color="k", lw=0.6, ls="--")
        axis.set_title(f"{corner}, {vdd} V")
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
        print(f"{corner}: codes 0 to 7 at VDD/2 from {frequency[0, LEVELS // 2]:.1f} "
              f"to {frequency[7, LEVELS // 2]:.1f} MHz")
    np.atleast_1d(axes)[0].set_ylabel("clk (MHz)")
    np.atleast_1d(axes)[-1].legend(fontsize=7, loc="upper left")
    save(figure, output)


def plot_loop_gain(run, output):
    """Loop gain and phase of both gears from a model run's block figures"""
    data, loop = model_run(run)
    frequency = np.logspace(4, 7.5, 600)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    for fast, label in ((False, "normal gear"), (True, "fast gear")):
        gain = model.open_loop_gain(frequency, loop, fast=fast)
        crossover, margin = model.crossover_margin(loop, fast=fast)
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))),
                         label=f"{label}: {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
    axes[0].axhline(0, color="k", lw=0.6)
    axes[1].axhline(-180, color="k", lw=0.6)
    axes[1].set_ylim(-300, -90)
    axes[0].set_ylabel("|G| (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8)
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    axes[0].set_title("Loop gain at tt, mean Ko (model from block runs)")
    save(figure, output)


def plot_phase_noise(run, output):
    """Output phase noise of each source from a model run's block figures"""
    data, loop = model_run(run)
    noise = model.noise_from_blocks(data["blocks"])
    frequency = np.logspace(4, 7, 300)
    sources = model.noise_on(frequency, noise)
    densities = model.output_phase_noise(frequency, loop, sources, data["temperature"] + 273.15)
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=90)
    total = sum(densities.values())
    for name, density in densities.items():
        axis.semilogx(frequency, 10 * np.log10(density / 2), lw=0.9, label=name)
    axis.semilogx(frequency, 10 * np.log10(total / 2), "k", lw=1.2, label="total")
    free = model.ring_phase_noise(frequency, sources["cell"], noise["tail"])
    axis.semilogx(frequency, 10 * np.log10(free), "k:", lw=0.8, label="ring, open loop")
    axis.axvspan(model.JITTER_LOW_HZ, model.JITTER_HIGH_HZ, color="0.93")
    jitter = data["results"]["jitter_ps_rms"]
    axis.set_title(f"Output phase noise at tt, estimate from .noise: {jitter:.1f} ps rms "
                   "over 12 kHz to 1.3 MHz", fontsize=9)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, output)


def main(argv):
    if len(argv) >= 4 and argv[1] == "tuning":
        folders = dict(item.split("=", 1) for item in argv[3:])
        plot_tuning(folders, argv[2])
    elif len(argv) == 4 and argv[1] == "gain":
        plot_loop_gain(argv[3], argv[2])
    elif len(argv) == 4 and argv[1] == "noise":
        plot_phase_noise(argv[3], argv[2])
    else:
        sys.exit("usage: python -m geosyn.curves tuning OUT.png CORNER=FOLDER ...\n"
                 "       python -m geosyn.curves gain|noise OUT.png MODEL_JSON")


if __name__ == "__main__":
    main(sys.argv)
