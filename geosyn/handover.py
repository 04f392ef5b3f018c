"""Hand-over table of the loop runs"""

import json
import sys
from pathlib import Path

FIGURES = ("code", "residual_pct", "vctrl_low_v", "vctrl_high_v", "gear_step_ps", "lock_time_us",
           "ripple_mv")
HEADER = ("| Configuration | Run | Code | Residual (%) | vctrl after closure (V) | Gear step (ps) "
          "| Lock (us) | Ripple (mV) | Normal gear (deg) | Fast gear (deg) |\n"
          "|---|---|---|---|---|---|---|---|---|---|")


def read_post(path):
    """name = value lines of a loop post log"""
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def read_margins(spec):
    """Phase margins of both gears at each corner of the model bench"""
    margins = {}
    for result in sorted(spec.glob("model/*/model.json")):
        results = json.loads(result.read_text())["results"]
        margins[result.parent.name] = (results["phase_margin_deg"], results["fast_phase_margin_deg"])
    return margins


def rows(name, spec):
    margins = read_margins(spec)
    lines = []
    for bench in ("loop", "loop_forced"):
        for run in sorted((spec / bench).glob("*/post.log")):
            where = run.parent.name
            figures = read_post(run)
            corner = where.split("_sample_")[0].split("_ref_delay_")[0]
            normal, fast = margins.get(corner, (float("nan"), float("nan")))
            label = where.replace("_sample_", ", sample ")
            if bench == "loop_forced":
                label += ", forced residual"
            lines.append(
                f"| {name} | {label} | {figures['code']:.0f} | {figures['residual_pct']:.2f} "
                f"| {figures['vctrl_low_v']:.2f} to {figures['vctrl_high_v']:.2f} "
                f"| {figures['gear_step_ps']:.1f} | {figures['lock_time_us']:.2f} "
                f"| {figures['ripple_mv']:.2f} | {normal:.1f} | {fast:.1f} |")
    return lines


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python -m geosyn.handover NAME=SPEC_FOLDER ...")
    lines = []
    for argument in argv[1:]:
        name, _, folder = argument.partition("=")
        spec = Path(folder)
        if not spec.is_dir():
            sys.exit(f"no run folder {spec}")
        found = rows(name, spec)
        if not found:
            sys.exit(f"no loop runs under {spec}")
        lines += found
    print(HEADER)
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
