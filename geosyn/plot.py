"""Lock transient plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from geosyn import measure  # noqa: E402


def trim_code(waves, level):
    return sum((waves[f"v(xdut.trim{bit})"] > level).astype(int) << bit for bit in range(3))


def plot_lock(path, vdd, output, title):
    waves = measure.read_waveforms(path)
    level = vdd / 2
    time_us = waves.time * 1e6
    reference = measure.crossings(waves.time, waves["v(ref)"], level)
    feedback = measure.crossings(waves.time, waves["v(xdut.fb)"], level)
    errors = measure.phase_errors(reference, feedback)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=90)
    axes[0].plot(time_us, waves["v(xdut.vctrl)"], lw=0.8)
    axes[0].axhspan(level - 0.25, level + 0.25, color="0.9")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(reference * 1e6, errors * 1e9, ".", ms=3)
    axes[1].set_ylabel("t_fb - t_ref (ns)")
    axes[1].set_ylim(-12, 12)
    axes[2].step(time_us, trim_code(waves, level), where="post", lw=0.8)
    axes[2].plot(time_us, 7.5 * (waves["v(cal_done)"] > level), lw=0.8, label="cal_done")
    axes[2].set_ylabel("trim code")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower right")
    axes[0].set_title(title)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: python -m geosyn.plot WAVEFORMS VDD OUTPUT.png TITLE")
    plot_lock(argv[1], float(argv[2]), argv[3], argv[4])


if __name__ == "__main__":
    main(sys.argv)
