# Crossings of the ranges

The sign-off corners pair slow transistors with 1.62 V and high passives, and fast ones with 1.98 V and low passives. The crossings break those pairings. `make crossings` runs `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` once at each crossing for the pump, divider, trim, replica, startup, calibration and loop model benches. `benches/crossings.toml` includes `signoff/geosyn.toml` and adds the four crossings. These runs are not part of CI. The figures here are from that run on commit 50e7b8f, with the drawn and extracted VCO core and every other block as a schematic, and ss_cold is repeated for comparison. It was run again on commit 2bc0bbd with the model bench added, after the integral fast gear. Every transistor figure below came out the same to the digits shown, and the model's rows come from that second run.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_low_passives | ss | 1.62 V | -40 C | low |
| ff_hot_high_passives | ff | 1.98 V | 85 C | high |

## Results

Figures in bold miss the project's row of that figure.

| Figure | ss_cold | ss_cold_high_supply | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|---|
| trim code picked | 3 | 1 | **7** | **7** | 3 |
| its frequency at VDD/2 (MHz) | 156.9 | 160.8 | 179.6 | 166.7 | 154.3 |
| span_margin_pct (at least 5) | 7.9 | 5.7 | **-4.1** | **2.3** | 6.8 |
| ko_low / ko_high (MHz/V) | 54.4 / 55.0 | 56.6 / 51.2 | 71.0 / 64.4 | 59.1 / 61.8 | 51.7 / 47.3 |
| replica phase_margin_deg (at least 45) | 51.5 | 50.7 | 62.8 | 45.7 | 70.9 |
| v2i_pole_mhz (at least 30) | 94.4 | 51.1 | **29.4** | 106.2 | **20.9** |
| vco_start_ns (at most 200) | 5.6 | 6.9 | 0.6 | 4.5 | 1.6 |
| pump mismatch_pct (at most 3) | 1.85 | 1.48 | 2.24 | 2.66 | 1.75 |
| pump skew_ps (at most 20) | **197** | **51** | **220** | **40** | **111** |
| pump charge_fc (at most 0.3) | **1.53** | 0.28 | **1.26** | **1.67** | **1.32** |
| pump gear_charge_fc (at most 1) | 0.40 | 0.40 | 0.17 | 0.42 | 0.33 |
| fast gear up / down (uA) | 68.8 / 71.5 | 73.8 / 74.8 | 78.1 / 75.6 | 67.6 / 70.9 | 82.4 / 79.1 |
| divider first_edge, restart, ratio | 8, 8, 8.000 | 8, 8, 8.000 | 8, 8, 8.000 | 8, 8, 8.000 | 8, 8, 8.000 |
| calibration first_window_ns, code at 8 fref | 238.8, 7 | 238.8, 7 | 238.8, 7 | 238.8, 7 | 238.8, 7 |
| model phase_margin_deg (at least 50) | 60.9 | 60.6 | 56.6 | 56.8 | 58.4 |
| model fast gear margin (deg) | 38.6 | 38.3 | 28.1 | 27.7 | 36.9 |
| model jitter_ps_rms (stretch, at most 64) | 30.3 | 34.5 | 40.1 | 30.1 | 52.4 |
| model lock_failures in 1,000 draws (stretch) | **1** | **1** | 0 | **55** | 0 |

## What the crossings show

The table above was made with the earlier V2I. With the V2I on the bias (VCO notes, Bias) the trim bench picks codes 3 to 6 at the four crossings with a span margin of 6.5 to 13.7 %, the band moves by less than 3 % from 1.62 to 1.98 V, and Ko misses at three crossings. The rest of this section describes the earlier V2I.

The band did not hold at two crossings. At ff_hot_low_supply even code 7 needs vctrl below the window to reach 155.52 MHz, so the loop would start from a residual of about 15%. At ss_cold_low_passives code 7 is picked with no spare code. The V2I cancels the sheet resistance of `XRs` with a sink that grows with the supply, which holds at the sign-off corners because there ff comes with 1.98 V and low passives, and ss with 1.62 V and high passives. These cases need a swing reference that follows neither the supply nor the passives, or a wider trim, and stay listed as `band_crossings` in `signoff/pending`.

The V2I pole misses 30 MHz with fast transistors at 85 C at both supplies, as at ff_hot, and stays in the pending row `v2i_pole`. The pump's skew and charge miss as at the sign-off corners. The pump bias, divider, replica loop, start-up and calibration logic work at every crossing. The loop's phase margin holds at every crossing in the model. Its 1,000 draws spread the residual about zero within the calibration's worst, so they do not show the band misses above: at ff_hot_low_supply the real residual of code 7 is about 15%, outside every draw. At ss_cold_low_passives the fast gear's margin falls to 27.7 degrees, and 55 draws lock later than 3 us (13 never lock in the model's run), which adds to the case `fast_gear_damping`.
