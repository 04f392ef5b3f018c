# Block figures for the loop model

The loop model takes its gains, poles, delays and noise from short block simulations at the corner it models. `geosyn.blocks` runs the decks in `benches/model/`, each with its block loaded as in the top cell, and returns one dictionary of figures in SI units.

## Running the block benches

The bench `model` of `signoff/geosyn.toml` runs them through `geosyn.model`. To run them alone, run `make layout cosim` first, then `signoff sim CONFIG model --corner tt --samples 0` from a configuration whose bench `model` has `command = "python3 -m geosyn.blocks"` and lists the cells `cp`, `loop_filter`, `park`, `pfd`, `replica_amp`, `replica_half`, `vco`, `d2s`, `tspc`, `sky130_fd_sc_hd__buf_2`, `sky130_fd_sc_hd__inv_2` and `sky130_fd_sc_hd__clkbuf_4`. The dictionary is written to `blocks.json` in the run's folder.

The corner's parameters are stated after each deck's body, so a deck's own defaults never override them. A run fails on an ngspice error, a failed measure, or a figure that is missing, not finite or printed twice with different values, so a deck that measures in a loop must name each pass (`code_hz_3`).

## Figures

| Key | Unit | Deck | Measurement |
|---|---|---|---|
| `vdd_v` | V | `vco_codes.sp` | Supply at the end of the run |
| `codes_hz` | Hz | `vco_codes.sp` | Eight codes at VDD/2, stepped every 40 ns in one transient through kit buffers, two periods of clk after a 6 ns settle |
| `code`, `code_hz` | none, Hz | `vco_codes.sp` | Code nearest 155.52 MHz at VDD/2, a tie going to the higher code |
| `window_low_hz`, `window_high_hz` | Hz | `vco_window.sp` | The chosen code at VDD/2 - 0.25 V and VDD/2 + 0.25 V, one oscillator copy at each level, three periods from 130 ns |
| `ko_low_hz_per_v`, `ko_high_hz_per_v` | Hz/V | | (f(VDD/2) - f(VDD/2 - 0.25)) / 0.25 and (f(VDD/2 + 0.25) - f(VDD/2)) / 0.25 |
| `v2i_pole_hz` | Hz | `v2i_pole.sp` | -3 dB point of vcn against vctrl, lowest of the three levels, V2I loaded by the extracted VCO |
| `ip_up_a`, `ip_down_a` | A | `pump_dc.sp` | Pump output current in the normal gear, out held at VDD/2 (DC) |
| `ip_up_low_a`, `ip_down_low_a`, `ip_up_high_a`, `ip_down_high_a` | A | `pump_dc.sp` | The same with out held at VDD/2 - 0.25 V and VDD/2 + 0.25 V |
| `pump_mismatch` | | | Largest \|Iup - Idn\| over their mean at the three levels |
| `ip_fast_out_up_a`, `ip_fast_out_down_a` | A | `pump_dc.sp` | Whole current into out with fast high, out and boost held at VDD/2 |
| `ip_fast_boost_up_a`, `ip_fast_boost_down_a` | A | `pump_dc.sp` | Current into boost in the same run |
| `leak_a` | A | `pump_dc.sp` | Net current into vctrl and vcap held at VDD/2, pump idle, park off, V2I attached (positive raises vctrl) |
| `r_ohm`, `c_f`, `ch_f` | ohm, F | `filter_ac.sp` | Fit of the admittance at vctrl, see below |
| `reset_pulse_s` | s | `reset_pulse.sp` | Time both pump currents exceed half their DC value with ref and fb in phase, on the third edge |
| `divider_delay_s` | s | `divider_delay.sp` | From the 8th clk rise after run to the fb rise, div8 loaded by the detector |
| `closure_s` | s | `logic_timing.sp` | From rst_n release to the rise of cal_done |
| `enable_delay_s` | s | `logic_timing.sp` | From the rise of cal_done to the rise of en |
| `fast_out_delay_s` | s | `logic_timing.sp` | From the rise of cal_done to the rise of fast_out, where the fast unit onto vctrl joins |
| `gear_end_s` | s | `logic_timing.sp` | From the rise of cal_done to the fall of fast |
| `park_offset_v` | V | `park_offset.sp` | Mean of vctrl - VDD/2 over the first count window, park on from the supply ramp |
| `noise_hz` | Hz | `cell_noise.sp` | 31 points, 10 a decade from 10 kHz to 10 MHz |
| `cell_noise_a2_hz`, `tail_current_a` | A²/Hz, A | `cell_noise.sp` | Output noise current of one vco_cell output held at its balanced level, and the cell's tail current |
| `swing_v` | V | `vco_codes.sp` | Peak-to-peak swing of outp at the chosen code |
| `pump_noise_a2_hz` | A²/Hz | `pump_noise.sp` | Output noise current with up and dn on, out held at VDD/2 |
| `resistor_noise_ratio` | | `resistor_noise.sp` | Noise of the series resistor at 100 kHz over 4kTR |

`logic_timing.sp` co-simulates `cal_logic` through `ip/cal_logic.spice` (the library `build/cosim/cal_logic.so` of `make cosim`) with the supply, ref and rst_n of the loop bench and clk running at `code_hz`. It also prints the first count window (`count_start_s`, `count_end_s`), which `park_offset.sp` takes as its averaging window. The park deck ramps the supply and bias as the loop bench does, holds park high through kit cells and sets the first trial code 3'b100, with the idle pump, the V2I and the extracted VCO on the filter.

The pump's fast gear is read onto out and onto boost apart, so the model follows `ip/cp.spice` however the fast units are split between vctrl and vcap. A gear that puts nothing onto boost reads close to zero there, and the run accepts it.

The loop filter is fitted as CH on vctrl in parallel with R in series with C. The susceptance over omega at 1 kHz, far below the zero near 240 kHz, gives C + CH. At 10 MHz the conductance gives 1/R, and CH is found by bisection so that the series branch keeps a capacitance of C. The fit must reproduce the admittance at 100 kHz and 1 MHz within 3%, or the run fails. CH includes the 100 fF wire estimate, the V2I's input, the idle pump's output and the resistor's own capacitance at the vctrl end, and C includes the park and the pump's boost output.

## Results

Each column is one run of `signoff sim CONFIG model --corner CORNER --samples 0` with the drawn VCO core. The ff_hot run shared the machine with one other simulation.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| code | 4 | 4 | 4 | 3 |
| code_hz (MHz) | 158.17 | 154.06 | 157.83 | 155.30 |
| window_low_hz (MHz) | 143.23 | 141.61 | 141.57 | 139.23 |
| window_high_hz (MHz) | 172.45 | 166.56 | 172.96 | 170.03 |
| ko_low (MHz/V) | 59.75 | 49.81 | 65.03 | 64.28 |
| ko_high (MHz/V) | 57.12 | 49.99 | 60.52 | 58.93 |
| v2i_pole (MHz) | 43.86 | 30.89 | 59.34 | 21.76 |
| ip_up, ip_down (uA) | 20.63, 20.76 | 20.31, 20.38 | 20.95, 21.15 | 21.46, 21.68 |
| ip_fast_boost_up, ip_fast_boost_down (uA) | 55.21, 57.20 | 53.13, 55.42 | 60.13, 58.72 | 61.45, 60.20 |
| leak (pA) | 0.17 | 85.7 | -1.24 | 5435 |
| r (kohm) | 44.99 | 52.43 | 37.56 | 39.94 |
| c (pF) | 15.05 | 16.92 | 13.30 | 13.31 |
| ch (pF) | 0.387 | 0.426 | 0.352 | 0.352 |
| reset_pulse (ps) | 259.8 | 251.1 | 211.7 | 230.3 |
| divider_delay (ps) | 296.7 | 435.1 | 214.5 | 228.1 |
| closure (us) | 1.242 | 1.242 | 1.242 | 1.242 |
| tail_current (uA) | 66.7 | 71.9 | 60.8 | 35.8 |
| swing (mV) | 431 | 449 | 421 | 208 |
| cell noise at 1 MHz (pA/√Hz) | 8.66 | 8.41 | 8.83 | 8.60 |
| pump noise at 1 MHz (pA/√Hz) | 9.97 | 8.90 | 11.49 | 9.80 |
| resistor_noise_ratio | 1.0003 | 1.0017 | 1.0004 | 1.0004 |
| wall time (s) | 44 | 44 | 53 | about 47 |

The decks added since then, from `signoff sim signoff/geosyn.toml model --corner CORNER --samples 0` on commit d17e53e (VCO extracted, other blocks schematic), two corners at a time:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pump_mismatch (%) | 1.57 | 1.34 | 1.49 | 1.94 | 1.92 |
| ip_fast_out_up, ip_fast_out_down (uA) | 20.63, 20.76 | 19.87, 19.90 | 20.31, 20.38 | 20.95, 21.15 | 21.46, 21.68 |
| ip_fast_boost_up, ip_fast_boost_down (uA) | 55.21, 57.20 | 49.86, 54.38 | 53.13, 55.41 | 60.13, 58.72 | 61.45, 60.20 |
| closure (us) | 1.2521 | 1.2522 | 1.2521 | 1.2521 | 1.2520 |
| enable_delay (ns) | 25.67 | 25.62 | 25.64 | 25.61 | 25.67 |
| gear_end (ns) | 848.7 | 848.7 | 848.7 | 848.7 | 848.7 |
| park_offset (mV) | -1.2 | -21.2 | -2.7 | -4.5 | 2.1 |

`logic_timing.sp` and `park_offset.sp` take about 6 s each. The fast gear puts nothing onto vctrl at any corner, since `ip_fast_out` equals the normal gear's current to the digits shown. At ss_cold the park has not settled by the first count. In hand runs of `park_offset.sp` through `geosyn.spice.simulate`, with the header and netlist of the ss_cold model run and later windows (park schematic, VCO extracted), vctrl is 81 mV low at 300 to 350 ns, 25 mV at 500 to 550 ns, 7 mV at 1.0 us and 4.8 mV at 1.9 us. The park's own notes give 42 ns with C and 10 mV of error there.

`res_high_po` is noisy in ngspice's `.noise` in every run above, so the loop model can take the filter's thermal noise as 4kTR.

## Against the project's benches

| Figure | Bench | Block figure against the bench |
|---|---|---|
| Codes | `trim` | Within 0.4%, same code at every corner |
| Ko | `trim` | Within 2.6%, worst `ko_high` at ss_hot (49.99 against 48.72 MHz/V) |
| V2I pole | `replica` | 0.9 to 2.2% higher at tt, ss_hot and ff_cold (43.86 against 43.47 MHz at tt) |
| Pump mismatch at VDD/2 | `pump` | 0.61% (tt), 0.32% (ss_hot) and 0.93% (ff_cold) against 0.03 to 0.17% at the nearest held level |
| Up pulse on the third in-phase edge | `pump` | 300 against 309 ps at tt (bench at 0.9 V) |

The `trim` bench counts 45 ns after its step with a TMAX of 100 ps and scatters by about 0.1%, against 0.01% for the block decks. The `replica` bench's loop-gain injection reaches its closed copy, and with the injection at zero it reads 43.96 MHz at tt. The `pump` bench averages 10 ns pulses while the inner nodes still move. Its fast-gear currents (74.5 uA up at tt, 0.8 V) include the normal gear's 20 uA, which `ip_fast_boost_up_a` leaves out.

## Limits

- The pump currents are DC values with the switches held on.
- The V2I needs up to 120 ns after the ramp (ss_hot) to settle within 0.05%, so the window ends are counted from 130 ns. An earlier count reads them up to 0.4% off.
- The noise cell is the schematic `vco_cell`, because the extracted VCO is flat. Its tail comes from the V2I, so `cell_noise_a2_hz` includes the V2I's noise, which is common to all six ring nodes.
- At ff_hot the tail current and swing are about half their tt values. The replica bias scales the tail current with the swing to hold the frequency, so this is the design's behaviour, but the model's cell noise and swing differ most there.
- `resistor_noise_ratio` is read on the filter alone with vcap held by a source, from the fitted R and the header's temperature. The block run only checks that it is finite, and the model fails a ratio outside 0.8 to 1.25.
- The logic's timing barely moves over corners, because its clocks are ideal sources and only the bridges and kit buffers follow the corner. Closure takes the loop bench's phase of ref against rst_n. Another phase moves it by up to one reference period (1.235 to 1.286 us in the logic notes).
- The park runs with the first trial code throughout. The trim steps of the later counts are not in the deck.
