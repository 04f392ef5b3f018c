"""Geosyn phase-domain loop model"""

import json
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from geosyn import measure

REFERENCE_HZ = measure.REFERENCE_HZ
OUTPUT_HZ = measure.OUTPUT_HZ
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 8
BOLTZMANN = 1.380649e-23

# Calibration count grain, one count of the 48 that 155.52 MHz gives
COUNT_GRAIN = 1 / 48

# Ring phase noise
# Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators",
# IEEE JSSC 34(6), 1999: the rms impulse sensitivity of an N-stage ring is
# Gamma_rms^2 = 2 pi^2 / (3 eta^3 N^3), with a rise time of q_max / I_tail and
# f0 = I_tail / (2 N eta q_max). Summed over the 2N output nodes of a
# differential ring, the 1/f^2 phase noise of Hajimiri and Lee (IEEE JSSC 33(2),
# 1998, eq. 21) becomes L(df) = 2 / (3 eta) * S_i / I_tail^2 * (f0 / df)^2,
# where S_i is one node's noise current density. eta is that paper's 0.75.
RING_ETA = 0.75

# Jitter band
JITTER_LOW_HZ = 12e3
JITTER_HIGH_HZ = 1.3e6

# Lock draws
# Ko spreads by +-15% because one of the trim bench's mismatch samples reads
# Ko 14.4% below its corner. Ip and R spread by +-5%, and the pump's up and
# down currents move apart by up to the worst mismatch the pump block run
# reads over the vctrl window.
DRAWS = 1000
DRAW_SEED = 19440
KO_SPREAD = 0.15
IP_SPREAD = 0.05
R_SPREAD = 0.05
LOCK_LIMIT_S = 3e-6
STEP_S = 40e-12

# Draws run as long after reset release as the loop bench, so a lock that
# slips after the limit is seen
RUN_AFTER_RESET_S = 4.75e-6

# Resistor noise over 4kTR that the model accepts from .noise
RESISTOR_NOISE_RANGE = (0.8, 1.25)

FREQUENCIES = np.logspace(3, 9, 3001)


class ModelError(ValueError):
    """A block figure that the model cannot use"""


@dataclass(frozen=True)
class Loop:
    """Block figures of one corner, in SI units"""

    vdd: float
    ip_up: float
    ip_down: float
    ip_fast_out_up: float
    ip_fast_out_down: float
    ip_fast_boost_up: float
    ip_fast_boost_down: float
    pump_mismatch: float
    leak: float
    r: float
    c: float
    ch: float
    ko_low: float
    ko_high: float
    v2i_pole: float
    reset_pulse: float
    divider_delay: float
    closure: float
    enable_delay: float
    fast_out_delay: float
    gear_end: float
    park_offset: float
    code_hz: float
    code_steps: tuple

    @property
    def ip(self):
        return (self.ip_up + self.ip_down) / 2

    @property
    def ip_fast_out(self):
        return (self.ip_fast_out_up + self.ip_fast_out_down) / 2

    @property
    def ip_fast_boost(self):
        return (self.ip_fast_boost_up + self.ip_fast_boost_down) / 2

    @property
    def ko(self):
        return (self.ko_low + self.ko_high) / 2


LOOP_FIGURES = {
    "vdd_v": "vdd", "ip_up_a": "ip_up", "ip_down_a": "ip_down",
    "ip_fast_out_up_a": "ip_fast_out_up", "ip_fast_out_down_a": "ip_fast_out_down",
    "ip_fast_boost_up_a": "ip_fast_boost_up", "ip_fast_boost_down_a": "ip_fast_boost_down",
    "pump_mismatch": "pump_mismatch", "leak_a": "leak",
    "r_ohm": "r", "c_f": "c", "ch_f": "ch", "ko_low_hz_per_v": "ko_low",
    "ko_high_hz_per_v": "ko_high", "v2i_pole_hz": "v2i_pole",
    "reset_pulse_s": "reset_pulse", "divider_delay_s": "divider_delay",
    "closure_s": "closure", "enable_delay_s": "enable_delay",
    "fast_out_delay_s": "fast_out_delay", "gear_end_s": "gear_end",
    "park_offset_v": "park_offset", "code_hz": "code_hz",
}
POSITIVE = {"vdd", "ip_up", "ip_down", "ip_fast_out_up", "ip_fast_out_down", "r", "c", "ch",
            "ko_low", "ko_high", "v2i_pole", "reset_pulse", "closure", "enable_delay",
            "fast_out_delay", "gear_end", "code_hz"}
NOT_NEGATIVE = {"ip_fast_boost_up", "ip_fast_boost_down", "pump_mismatch", "divider_delay"}


def figure(figures, key):
    """One block figure as a finite float"""
    if key not in figures:
        raise ModelError(f"block figure {key} is missing")
    try:
        value = float(figures[key])
    except (TypeError, ValueError):
        raise ModelError(f"block figure {key} is not a number: {figures[key]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"block figure {key} is {value}")
    return value


def loop_from_blocks(figures):
    """Loop of one corner from the block runs' figures"""
    values = {}
    for key, name in LOOP_FIGURES.items():
        value = figure(figures, key)
        if name in POSITIVE and value <= 0:
            raise ModelError(f"block figure {key} must be positive, not {value}")
        if name in NOT_NEGATIVE and value < 0:
            raise ModelError(f"block figure {key} must not be negative, not {value}")
        values[name] = value
    if values["gear_end"] <= values["enable_delay"]:
        raise ModelError("the fast gear must end after the detector is enabled")
    if not values["enable_delay"] < values["fast_out_delay"] < values["gear_end"]:
        raise ModelError("the fast unit onto vctrl must join after the detector is enabled "
                         "and before the fast gear ends")

    codes = figures.get("codes_hz")
    if codes is None or len(codes) != 8:
        raise ModelError("block figure codes_hz must hold the eight codes' frequencies")
    codes = [figure({"code": value}, "code") for value in codes]
    steps = tuple(abs(high / low - 1) for high, low in zip(codes, codes[1:]))
    return Loop(code_steps=steps, **values)


# Loop filter
def filter_impedances(s, loop):
    """vctrl per unit current into vctrl (Z11) and into vcap (Z12)

    Nodal equations of CH on vctrl, R between vctrl and vcap, C on vcap.
    """
    conductance = 1 / loop.r
    determinant = (s * loop.ch + conductance) * (s * loop.c + conductance) - conductance ** 2
    return (s * loop.c + conductance) / determinant, conductance / determinant


def open_loop_gain(frequency, loop, ko=None, fast=False, delay=True):
    """Loop gain G(j 2 pi f): pump, filter, V2I pole, VCO and divider, with the
    pump's sampling delay as exp(-sT/2)"""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    ko = loop.ko if ko is None else ko
    z11, z12 = filter_impedances(s, loop)
    if fast:
        transimpedance = loop.ip_fast_out * z11 + loop.ip_fast_boost * z12
    else:
        transimpedance = loop.ip * z11
    vco = 2 * np.pi * ko / s / (1 + s / (2 * np.pi * loop.v2i_pole))
    gain = transimpedance / (2 * np.pi) * vco / DIVIDE
    if delay:
        gain = gain * np.exp(-s * PERIOD / 2)
    return gain


def crossover_margin(loop, ko=None, fast=False, delay=True):
    """Unity-gain frequency and phase margin in degrees"""
    gain = open_loop_gain(FREQUENCIES, loop, ko, fast, delay)
    magnitude = np.abs(gain)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] + 1 >= FREQUENCIES.size:
        raise ModelError("loop gain has no unity crossing in the model's band")
    index = above[-1]
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    crossover = math.exp(math.log(FREQUENCIES[index])
                         + fraction * math.log(FREQUENCIES[index + 1] / FREQUENCIES[index]))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossover, 180 + math.degrees(phase_at)


def worst_margin(loop, fast=False):
    """Lower phase margin of the two Ko ends of the window, with its crossover"""
    results = [crossover_margin(loop, ko, fast) for ko in (loop.ko_low, loop.ko_high)]
    return min(results, key=lambda result: result[1])


def natural_frequency_damping(loop):
    """omega_n and zeta of the second-order loop, K = Ip Ko R / (2 pi N), tau = RC"""
    gain = loop.ip * 2 * np.pi * loop.ko * loop.r / (2 * np.pi * DIVIDE)
    tau = loop.r * loop.c
    omega = math.sqrt(gain / tau)
    return omega, 0.5 * tau * omega


# Noise
def ring_phase_noise(offset, node_noise, tail_current, carrier=OUTPUT_HZ):
    """Single-sideband phase noise L(df) of the ring, as a ratio"""
    offset = np.asarray(offset, dtype=float)
    return 2 / (3 * RING_ETA) * node_noise / tail_current ** 2 * (carrier / offset) ** 2


def output_phase_noise(frequency, loop, noise, temperature):
    """Output phase noise densities (rad^2/Hz) of the VCO, the pump and R"""
    s = 2j * np.pi * frequency
    gain = open_loop_gain(frequency, loop)
    error = 1 / (1 + gain)
    vco_gain = 2 * np.pi * loop.ko / s / (1 + s / (2 * np.pi * loop.v2i_pole))

    vco = 2 * ring_phase_noise(frequency, noise["cell"], noise["tail"]) * np.abs(error) ** 2

    # The pump's noise flows only while both currents are on, for the reset pulse
    duty = loop.reset_pulse / PERIOD
    pump = (noise["pump"] * duty * (2 * np.pi * DIVIDE / loop.ip) ** 2
            * np.abs(gain * error) ** 2)

    # R's noise voltage sits in series with R, and reaches vctrl through CH
    resistor_voltage = noise["resistor_ratio"] * 4 * BOLTZMANN * temperature * loop.r
    divider = (1 / (s * loop.ch)) / (1 / (s * loop.ch) + loop.r + 1 / (s * loop.c))
    resistor = resistor_voltage * np.abs(divider * vco_gain * error) ** 2
    return {"vco": vco, "pump": pump, "resistor": resistor}


def band_integral(frequency, density, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """Integral of a density over the jitter band, on a log grid"""
    inside = (frequency >= low) & (frequency <= high)
    x, y = frequency[inside], density[inside]
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def noise_on(grid, noise):
    """Noise figures with the cell's and pump's densities interpolated onto grid"""
    sources = {name: np.exp(np.interp(np.log(grid), np.log(noise["frequency"]),
                                      np.log(noise[name]))) for name in ("cell", "pump")}
    sources.update(tail=noise["tail"], resistor_ratio=noise["resistor_ratio"])
    return sources


def jitter(loop, noise, temperature):
    """rms jitter of the output clock in seconds, and each source's share"""
    grid = np.logspace(math.log10(JITTER_LOW_HZ), math.log10(JITTER_HIGH_HZ), 400)
    densities = output_phase_noise(grid, loop, noise_on(grid, noise), temperature)
    variances = {name: band_integral(grid, density) for name, density in densities.items()}
    total = math.sqrt(sum(variances.values())) / (2 * np.pi * OUTPUT_HZ)
    return total, {name: math.sqrt(value) / (2 * np.pi * OUTPUT_HZ)
                   for name, value in variances.items()}


# Lock transient
def taylor_exponential(matrix, terms=8):
    """exp(M) and the integral of exp(M t) over one step, for small M (stacked)"""
    size = matrix.shape[-1]
    identity = np.broadcast_to(np.eye(size), matrix.shape)
    exponential = identity.copy()
    integral = identity.copy()
    power = identity.copy()
    for order in range(1, terms):
        power = power @ matrix / order
        exponential = exponential + power
        integral = integral + power / (order + 1)
    return exponential, integral


def lock_transient(loop, residual, start_phase, stop, ko_scale=1.0, ip_scale=1.0,
                   r_scale=1.0, mismatch=0.0, step=STEP_S):
    """Reference and feedback edges from closure, for each draw

    Time runs from the closing reference edge. At closure vctrl and vcap sit at
    VDD/2 and the ring runs at 155.52 MHz times (1 + residual). The divider's
    phase starts at start_phase VCO cycles, so its first output comes when the
    phase reaches 8 and every 8 cycles after, one divider delay later. The
    detector is enabled, the fast unit onto vctrl joins and the fast gear
    ends at the delays after closure that the co-simulated logic gives. mismatch raises the up currents by half
    its value and lowers the down currents by the other half.
    """
    residual = np.atleast_1d(np.asarray(residual, dtype=float))
    draws = residual.size
    start_phase = np.broadcast_to(np.asarray(start_phase, dtype=float), (draws,))
    ko_scale = np.broadcast_to(np.asarray(ko_scale, dtype=float), (draws,))
    ip_scale = np.broadcast_to(np.asarray(ip_scale, dtype=float), (draws,))
    mismatch = np.broadcast_to(np.asarray(mismatch, dtype=float), (draws,))
    r = loop.r * np.broadcast_to(np.asarray(r_scale, dtype=float), (draws,))

    # Discretise the filter and the V2I pole
    pole = 2 * np.pi * loop.v2i_pole
    system = np.zeros((draws, 3, 3))
    system[:, 0, 0] = -1 / (r * loop.ch)
    system[:, 0, 1] = 1 / (r * loop.ch)
    system[:, 1, 0] = 1 / (r * loop.c)
    system[:, 1, 1] = -1 / (r * loop.c)
    system[:, 2, 0] = pole
    system[:, 2, 2] = -pole
    transition, integral = taylor_exponential(system * step)
    into_vctrl = integral[:, :, 0] * step / loop.ch
    into_vcap = integral[:, :, 1] * step / loop.c

    middle = loop.vdd / 2
    state = np.full((draws, 3), middle)
    centre = OUTPUT_HZ * (1 + residual)
    ko_low = loop.ko_low * ko_scale
    ko_high = loop.ko_high * ko_scale
    up_scale = ip_scale * (1 + mismatch / 2)
    down_scale = ip_scale * (1 - mismatch / 2)
    up, down = loop.ip_up * up_scale, loop.ip_down * down_scale
    fast_up, fast_down = loop.ip_fast_out_up * up_scale, loop.ip_fast_out_down * down_scale
    boost_up, boost_down = loop.ip_fast_boost_up * up_scale, loop.ip_fast_boost_down * down_scale

    def frequency(control):
        offset = control - middle
        return centre + np.where(offset < 0, ko_low, ko_high) * offset

    enable = loop.enable_delay
    joined = loop.fast_out_delay
    gear_end = loop.gear_end
    steps = int(math.ceil(stop / step))
    reference = np.arange(1, int(stop / PERIOD) + 1) * PERIOD

    phase = start_phase.copy()
    target = np.full(draws, float(DIVIDE))
    pending = np.full(draws, np.inf)
    up_set = np.full(draws, np.inf)
    down_set = np.full(draws, np.inf)
    feedback = [[] for _ in range(draws)]
    next_reference = 0

    for index in range(steps):
        begin = index * step
        end = begin + step

        # Set up at a reference edge
        if next_reference < reference.size and reference[next_reference] < end:
            edge = reference[next_reference]
            next_reference += 1
            if edge >= enable:
                up_set = np.where(np.isinf(up_set), edge, up_set)

        # Find the divider's output edges in this step
        advance = step * frequency(state[:, 2])
        crossed = phase + advance >= target
        if np.any(crossed):
            when = begin + (target - phase) / advance * step + loop.divider_delay
            for draw in np.nonzero(crossed)[0]:
                feedback[draw].append(when[draw])
            pending = np.where(crossed, when, pending)
            target = np.where(crossed, target + DIVIDE, target)
        phase = phase + advance

        # Set down at a feedback edge
        arriving = pending < end
        if np.any(arriving):
            live = arriving & (pending >= enable) & np.isinf(down_set)
            down_set = np.where(live, pending, down_set)
            pending = np.where(arriving, np.inf, pending)

        # Reset both once both are set
        both = np.isfinite(up_set) & np.isfinite(down_set)
        reset = np.where(both, np.maximum(up_set, down_set) + loop.reset_pulse, np.inf)
        up_time = np.clip(np.minimum(end, reset) - np.maximum(begin, up_set), 0, step)
        down_time = np.clip(np.minimum(end, reset) - np.maximum(begin, down_set), 0, step)

        # Integrate the filter and the V2I
        fast = begin < gear_end
        if fast and begin >= joined:
            current = (fast_up * up_time - fast_down * down_time) / step + loop.leak
        else:
            current = (up * up_time - down * down_time) / step + loop.leak
        state = (np.einsum("dij,dj->di", transition, state)
                 + into_vctrl * current[:, None])
        if fast:
            boost = (boost_up * up_time - boost_down * down_time) / step
            state = state + into_vcap * boost[:, None]

        done = reset <= end
        up_set = np.where(done, np.inf, up_set)
        down_set = np.where(done, np.inf, down_set)

    return reference, [np.array(edges) for edges in feedback]


def lock_after_closure(reference, feedback, stop):
    """Lock time counted from closure, None where the draw is not locked at stop"""
    return measure.lock_time(reference, feedback, 0.0, end=stop)


def start_phase_for(first_error, residual, loop):
    """Divider phase at closure that puts the first feedback edge first_error
    after the first compared reference edge, with the ring still parked"""
    frequency = OUTPUT_HZ * (1 + residual)
    return DIVIDE - frequency * (PERIOD + first_error - loop.divider_delay)


def park_residual(loop, ko_scale=1.0):
    """Frequency offset at closure from the park's error, as a share of 155.52 MHz"""
    ko = loop.ko_low if loop.park_offset < 0 else loop.ko_high
    return ko * ko_scale * loop.park_offset / OUTPUT_HZ


def lock_draws(loop, draws=DRAWS, seed=DRAW_SEED, run=RUN_AFTER_RESET_S):
    """Lock times from reset release over seeded draws, None where a draw is not
    locked at the end of its run"""
    random = np.random.default_rng(seed)
    worst_residual = max(loop.code_steps) / 2 + COUNT_GRAIN
    residual = random.uniform(-worst_residual, worst_residual, draws)
    ko_scale = 1 + random.uniform(-KO_SPREAD, KO_SPREAD, draws)
    ip_scale = 1 + random.uniform(-IP_SPREAD, IP_SPREAD, draws)
    r_scale = 1 + random.uniform(-R_SPREAD, R_SPREAD, draws)
    mismatch = random.uniform(-loop.pump_mismatch, loop.pump_mismatch, draws)

    # The divider starts at the first falling clk edge after closure, and its
    # first output comes on the eighth clk rise after that.
    wait = random.uniform(0, 1, draws)
    start_phase = 0.5 - wait

    # Count the park's error at the first count on top of the calibration's residual
    residual = residual + park_residual(loop, ko_scale)

    stop = run - loop.closure
    reference, feedback = lock_transient(loop, residual, start_phase, stop,
                                         ko_scale, ip_scale, r_scale, mismatch)
    times = []
    for edges in feedback:
        after = lock_after_closure(reference, edges, stop)
        times.append(None if after is None else after + loop.closure)
    return times, float(np.max(np.abs(residual)))


def count_failures(times, limit=LOCK_LIMIT_S):
    return sum(1 for time in times if time is None or time > limit)


# Corner figures
NOISE_FIGURES = ("noise_hz", "cell_noise_a2_hz", "pump_noise_a2_hz")


def noise_from_blocks(figures):
    """Noise densities and their scale figures from the block runs"""
    noise = {}
    for key in NOISE_FIGURES:
        values = figures.get(key)
        if values is None:
            raise ModelError(f"block figure {key} is missing")
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"block figure {key} is not a list of numbers") from None
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) \
                or np.any(values <= 0):
            raise ModelError(f"block figure {key} must be positive and finite")
        noise[key] = values
    if not noise["noise_hz"].size == noise["cell_noise_a2_hz"].size == noise["pump_noise_a2_hz"].size:
        raise ModelError("noise densities and their frequencies differ in length")
    if noise["noise_hz"][0] > JITTER_LOW_HZ or noise["noise_hz"][-1] < JITTER_HIGH_HZ:
        raise ModelError("noise densities do not cover the jitter band")
    tail = figure(figures, "tail_current_a")
    if tail <= 0:
        raise ModelError("tail current must be positive")

    # A ratio far from one means .noise lost or invented the resistor's noise
    ratio = figure(figures, "resistor_noise_ratio")
    low, high = RESISTOR_NOISE_RANGE
    if not low <= ratio <= high:
        raise ModelError(f"resistor noise ratio {ratio:.4g} lies outside {low} to {high}")
    return {"frequency": noise["noise_hz"], "cell": noise["cell_noise_a2_hz"],
            "pump": noise["pump_noise_a2_hz"], "tail": tail, "resistor_ratio": ratio}


def corner_results(figures, temperature, draws=DRAWS):
    """Printed figures of one corner"""
    loop = loop_from_blocks(figures)
    noise = noise_from_blocks(figures)
    results = {}

    crossover, margin = worst_margin(loop)
    results["phase_margin_deg"] = margin
    results["crossover_mhz"] = crossover / 1e6
    crossover, margin = worst_margin(loop, fast=True)
    results["fast_phase_margin_deg"] = margin
    results["fast_crossover_mhz"] = crossover / 1e6

    total, shares = jitter(loop, noise, temperature + 273.15)
    results["jitter_ps_rms"] = total * 1e12
    for name, value in shares.items():
        results[f"jitter_{name}_ps_rms"] = value * 1e12

    times, worst_residual = lock_draws(loop, draws)
    locked = [time for time in times if time is not None]
    results["lock_failures"] = count_failures(times)
    results["never_locked"] = len(times) - len(locked)
    results["worst_residual_pct"] = worst_residual * 100
    results["park_residual_pct"] = park_residual(loop) * 100
    if locked:
        results["lock_worst_us"] = max(locked) * 1e6
        results["lock_median_us"] = float(np.median(locked)) * 1e6
    results["closure_us"] = loop.closure * 1e6
    return results


def main():
    from geosyn import blocks, spice

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP ({error})")

    print("model: running the block benches", flush=True)
    runs = blocks.Blocks(header, netlist, folder, report=lambda line: print(line, flush=True))
    try:
        figures = runs.run()
    except (spice.SpiceError, blocks.BlockError, KeyError) as error:
        sys.exit(f"model: a block run failed: {error}")

    print("model: evaluating both gears, the jitter and the lock draws", flush=True)
    results = corner_results(figures, temperature)
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"blocks": figures, "results": results, "temperature": temperature},
                  handle, indent=1)
    for name, value in blocks.figures_to_print(figures).items():
        print(f"block_{name} = {value:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
