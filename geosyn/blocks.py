"""Geosyn block figures for the loop model"""

import json
import math
import os
import re
import sys
import time
from pathlib import Path

from geosyn import spice

DECKS = Path("benches/model")
TARGET_HZ = 155.52e6
WINDOW_V = 0.25
CODES = 8
BOLTZMANN = 1.380649e-23
NOISE_POINTS = 31


class BlockError(RuntimeError):
    """A block figure outside its physical range or a bench that cannot be read"""


def checked(name, value, low, high):
    """value when it is a finite number within [low, high], else raise"""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"{name} = {value!r} is not a finite number")
    if not low <= value <= high:
        raise BlockError(f"{name} = {value:.6g} lies outside {low:.3g} to {high:.3g}")
    return float(value)


def header_temperature(header):
    """Temperature in degrees C that the corner's header sets"""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BlockError(f"{header}: no .temp line")
    return checked("temperature", float(found[-1]), -60, 200)


def pick_code(frequencies):
    """Code nearest the target at VDD/2, a tie going to the higher code"""
    code = 0
    for candidate in range(1, len(frequencies)):
        if abs(frequencies[candidate] - TARGET_HZ) <= abs(frequencies[code] - TARGET_HZ):
            code = candidate
    return code


def code_bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(3)}


def fit_filter(points):
    """Series R, integrating C and shunt CH from the admittance into vctrl.

    The network is CH on vctrl in parallel with R in series with C. Well below
    the zero, 1/(2 pi R C), the susceptance over omega gives C + CH. At 10 MHz
    the conductance gives 1/R and the susceptance gives CH plus a small share of
    the series branch. CH is found by bisection so that the series branch left at
    10 MHz has exactly the capacitance C + CH - CH.
    """
    low, high = points[1e3], points[10e6]
    omega_low, omega_high = 2 * math.pi * 1e3, 2 * math.pi * 10e6
    total = low.imag / omega_low

    def series(shunt):
        branch = 1 / (high - 1j * omega_high * shunt)
        return branch.real, -1 / (omega_high * branch.imag)

    # Bisect on CH between none and all of the 10 MHz susceptance
    below, above = 0.0, high.imag / omega_high
    if not 0 < above < total:
        raise BlockError(f"the loop filter admittance is not capacitive ({low}, {high})")
    for _ in range(200):
        middle = (below + above) / 2
        if total - middle - series(middle)[1] > 0:
            below = middle
        else:
            above = middle
    shunt = (below + above) / 2
    resistance, capacitance = series(shunt)

    # Check the fit in the middle of the band, where no approximation holds
    for frequency in (100e3, 1e6):
        omega = 2 * math.pi * frequency
        model = 1j * omega * shunt + 1 / (resistance + 1 / (1j * omega * capacitance))
        error = abs(model - points[frequency]) / abs(points[frequency])
        if error > 0.03:
            raise BlockError(f"the R, C, CH fit misses the admittance at {frequency:.3g} Hz by {error:.1%}")
    return resistance, capacitance, shunt


def spectrum(figures, name):
    """Frequencies and densities printed as noise_hz_K and NAME_K"""
    count = int(figures["noise_points"])
    if count != NOISE_POINTS:
        raise BlockError(f"{count} noise points, {NOISE_POINTS} expected")
    frequencies = [figures[f"noise_hz_{k}"] for k in range(count)]
    densities = [checked(f"{name}_{k}", figures[f"{name}_{k}"], 1e-40, 1e-12) for k in range(count)]
    return frequencies, densities


class Blocks:
    """Runs of the model's block benches at one corner"""

    def __init__(self, header, netlist, work, report=print):
        self.header, self.netlist, self.work = Path(header), Path(netlist), Path(work)
        self.report = report

    def simulate(self, deck, params=None, figures=()):
        started = time.monotonic()
        path = deck if "/" in str(deck) else DECKS / f"{deck}.sp"
        values = spice.simulate(path, self.header, self.netlist, self.work, params, figures)
        self.report(f"{Path(path).stem}: {time.monotonic() - started:.1f} s")
        return values

    def run(self):
        result = {}

        # Measure every code at VDD/2
        codes = self.simulate("vco_codes", figures=["supply_v"] + [f"code_hz_{c}" for c in range(CODES)]
                              + [f"swing_v_{c}" for c in range(CODES)])
        vdd = checked("vdd_v", codes["supply_v"], 1.0, 2.5)
        result["vdd_v"] = vdd
        result["codes_hz"] = [checked(f"code_hz_{c}", codes[f"code_hz_{c}"], 10e6, 2e9) for c in range(CODES)]
        code = pick_code(result["codes_hz"])
        bits = code_bits(code)
        result["code"] = code
        result["code_hz"] = result["codes_hz"][code]

        # Measure the chosen code at both ends of the window
        window = self.simulate("vco_window", bits, ["window_low_hz", "window_high_hz"])
        result["window_low_hz"] = checked("window_low_hz", window["window_low_hz"], 10e6, 2e9)
        result["window_high_hz"] = checked("window_high_hz", window["window_high_hz"], 10e6, 2e9)
        result["ko_low_hz_per_v"] = checked("ko_low_hz_per_v",
                                            (result["code_hz"] - result["window_low_hz"]) / WINDOW_V, 1e6, 1e9)
        result["ko_high_hz_per_v"] = checked("ko_high_hz_per_v",
                                             (result["window_high_hz"] - result["code_hz"]) / WINDOW_V, 1e6, 1e9)

        # Find the lowest V2I pole over the window
        poles = self.simulate("v2i_pole", bits, [f"pole_{k}" for k in range(3)])
        result["v2i_pole_hz"] = min(checked(f"pole_{k}", poles[f"pole_{k}"], 1e5, 1e10) for k in range(3))

        # Read the pump currents over the window and the leakage at VDD/2
        names = ["ip_up_a", "ip_down_a", "ip_fast_out_up_a", "ip_fast_out_down_a"]
        boost = ["ip_fast_boost_up_a", "ip_fast_boost_down_a"]
        levels = [f"ip_{side}_{end}_a" for end in ("low", "high") for side in ("up", "down")]
        pump = self.simulate("pump_dc", bits, names + boost + levels + ["leak_a"])
        for name in names + levels:
            result[name] = checked(name, pump[name], 1e-6, 1e-3)

        # Allow a fast gear that puts nothing onto boost
        for name in boost:
            result[name] = checked(name, pump[name], -1e-6, 1e-3)
        result["leak_a"] = checked("leak_a", pump["leak_a"], -1e-6, 1e-6)
        result["pump_mismatch"] = max(
            abs(up - down) / ((up + down) / 2)
            for up, down in [(result[f"ip_up{end}_a"], result[f"ip_down{end}_a"]) for end in ("", "_low", "_high")])

        # Fit the loop filter
        frequencies = {"1k": 1e3, "100k": 100e3, "1meg": 1e6, "10meg": 10e6}
        admittance = self.simulate("filter_ac", bits, [f"{part}_{label}" for label in frequencies
                                                       for part in ("g", "b")])
        points = {value: complex(admittance[f"g_{label}"], admittance[f"b_{label}"])
                  for label, value in frequencies.items()}
        resistance, capacitance, shunt = fit_filter(points)
        result["r_ohm"] = checked("r_ohm", resistance, 1e3, 1e6)
        result["c_f"] = checked("c_f", capacitance, 1e-12, 1e-10)
        result["ch_f"] = checked("ch_f", shunt, 1e-14, 1e-11)

        # Time the reset overlap and the divider
        reset = self.simulate("reset_pulse", {"ip_up": result["ip_up_a"], "ip_down": result["ip_down_a"]},
                              ["reset_pulse_s"])
        result["reset_pulse_s"] = checked("reset_pulse_s", reset["reset_pulse_s"], 1e-12, 5e-9)
        divider = self.simulate("divider_delay", figures=["divider_delay_s"])
        result["divider_delay_s"] = checked("divider_delay_s", divider["divider_delay_s"], 1e-12, 1 / TARGET_HZ)

        # Time the calibration logic in co-simulation
        timing = ["closure_s", "enable_delay_s", "fast_out_delay_s", "gear_end_s", "count_start_s",
                  "count_end_s"]
        logic = self.simulate("logic_timing", {"fclk": result["code_hz"]}, timing)
        result["closure_s"] = checked("closure_s", logic["closure_s"], 1e-9, 1e-5)
        result["enable_delay_s"] = checked("enable_delay_s", logic["enable_delay_s"], 0, 1e-6)
        result["fast_out_delay_s"] = checked("fast_out_delay_s", logic["fast_out_delay_s"], 0, 1e-5)
        result["gear_end_s"] = checked("gear_end_s", logic["gear_end_s"], 0, 1e-5)
        start = checked("count_start_s", logic["count_start_s"], 0, 1e-5)
        end = checked("count_end_s", logic["count_end_s"], start + 1e-9, 1e-5)

        # Park the filter from the supply ramp to the first count
        park = self.simulate("park_offset", {"count_start": start, "count_end": end}, ["park_offset_v"])
        result["park_offset_v"] = checked("park_offset_v", park["park_offset_v"], -vdd / 2, vdd / 2)

        # Read the noise densities
        cell = self.simulate("cell_noise", bits, ["noise_points", "tail_current_a", "common_mode_v"])
        result["noise_hz"], result["cell_noise_a2_hz"] = spectrum(cell, "cell_noise")
        if abs(result["noise_hz"][0] / 10e3 - 1) > 1e-4 or abs(result["noise_hz"][-1] / 10e6 - 1) > 1e-4:
            raise BlockError("the noise runs must span 10 kHz to 10 MHz")
        result["tail_current_a"] = checked("tail_current_a", cell["tail_current_a"], 1e-6, 1e-3)
        result["swing_v"] = checked("swing_v", codes[f"swing_v_{code}"], 0.05, vdd)
        pump_noise = self.simulate("pump_noise", figures=["noise_points"])
        pump_frequencies, result["pump_noise_a2_hz"] = spectrum(pump_noise, "pump_noise")
        if any(abs(a / b - 1) > 1e-4 for a, b in zip(pump_frequencies, result["noise_hz"])):
            raise BlockError("the pump and cell noise runs disagree in frequency")

        # Compare the resistor noise with 4kTR
        resistor = self.simulate("resistor_noise", figures=["resistor_noise_v2_hz"])
        kelvin = header_temperature(self.header) + 273.15
        thermal = 4 * BOLTZMANN * kelvin * result["r_ohm"]
        result["resistor_noise_ratio"] = checked("resistor_noise_ratio",
                                                 resistor["resistor_noise_v2_hz"] / thermal, 0, 100)
        return result


def figures_to_print(result):
    """Scalar figures in printed units"""
    noise_at = result["noise_hz"].index(min(result["noise_hz"], key=lambda f: abs(f - 1e6)))
    lines = {
        "vdd_v": result["vdd_v"],
        "code": result["code"],
        "code_mhz": result["code_hz"] / 1e6,
    }
    lines.update({f"f_code{c}_mhz": f / 1e6 for c, f in enumerate(result["codes_hz"])})
    lines.update({
        "window_low_mhz": result["window_low_hz"] / 1e6,
        "window_high_mhz": result["window_high_hz"] / 1e6,
        "ko_low_mhz_v": result["ko_low_hz_per_v"] / 1e6,
        "ko_high_mhz_v": result["ko_high_hz_per_v"] / 1e6,
        "v2i_pole_mhz": result["v2i_pole_hz"] / 1e6,
        "ip_up_ua": result["ip_up_a"] * 1e6,
        "ip_down_ua": result["ip_down_a"] * 1e6,
        "pump_mismatch_pct": result["pump_mismatch"] * 100,
        "ip_fast_out_up_ua": result["ip_fast_out_up_a"] * 1e6,
        "ip_fast_out_down_ua": result["ip_fast_out_down_a"] * 1e6,
        "ip_fast_boost_up_ua": result["ip_fast_boost_up_a"] * 1e6,
        "ip_fast_boost_down_ua": result["ip_fast_boost_down_a"] * 1e6,
        "leak_na": result["leak_a"] * 1e9,
        "r_kohm": result["r_ohm"] / 1e3,
        "c_pf": result["c_f"] * 1e12,
        "ch_pf": result["ch_f"] * 1e12,
        "reset_pulse_ps": result["reset_pulse_s"] * 1e12,
        "divider_delay_ps": result["divider_delay_s"] * 1e12,
        "closure_us": result["closure_s"] * 1e6,
        "enable_delay_ns": result["enable_delay_s"] * 1e9,
        "fast_out_delay_ns": result["fast_out_delay_s"] * 1e9,
        "gear_end_ns": result["gear_end_s"] * 1e9,
        "park_offset_mv": result["park_offset_v"] * 1e3,
        "tail_current_ua": result["tail_current_a"] * 1e6,
        "swing_mv": result["swing_v"] * 1e3,
        "cell_noise_1mhz_pa_rthz": math.sqrt(result["cell_noise_a2_hz"][noise_at]) * 1e12,
        "pump_noise_1mhz_pa_rthz": math.sqrt(result["pump_noise_a2_hz"][noise_at]) * 1e12,
        "resistor_noise_ratio": result["resistor_noise_ratio"],
    })
    return lines


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"geosyn.blocks: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    print(f"Block runs at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')} in {work}", flush=True)
    blocks = Blocks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], work,
                    report=lambda line: print(line, flush=True))
    try:
        result = blocks.run()
    except (spice.SpiceError, BlockError, KeyError) as error:
        print(f"geosyn.blocks: {error}", file=sys.stderr)
        return 1

    (work / "blocks.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, value in figures_to_print(result).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
