# Crossings of the ranges

The sign-off corners pair slow transistors with 1.62 V and high passives, and fast ones with 1.98 V and low passives. `signoff/crossings.toml` holds the crossings that break those pairings as its corners, and CI runs it beside `signoff/geosyn.toml` with the project's own rows: the trim, Ko, replica, start-up, pump, band-shift and model benches at every crossing, and the whole loop at the two crossings where the band missed before.

| Corner | Process | Supply | Temperature | Resistors and capacitors | vddio |
|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high | 3.465 V |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low | 3.135 V |
| ss_cold_low_passives | ss | 1.62 V | -40 C | low | 3.135 V |
| ff_hot_high_passives | ff | 1.98 V | 85 C | high | 3.465 V |

## Results

The datasheet's crossings table has every row at every crossing from the CI run of commit cabde52 (drawn VCO extracted, other blocks schematic). With the V2I on the bias the calibration picks codes 2 to 6 with a span margin of 5.6 to 13.1% at every crossing, the band moves by at most 2.7% over the supply, and the whole loop locks in 2.13 us at ff_hot_low_supply and 2.38 us at ss_cold_low_passives, with 46.6 ps of static phase error and 6.76 mV of ripple at worst. Before, these two crossings picked code 7 and locked at 3.41 and 3.10 us.

Four rows miss, each pending. At ff_hot_low_supply Ko reaches 96.6 MHz/V and the V2I's pole falls to 18.8 MHz, so the model's phase margin is 44.8 degrees and its fast gear 12.9 degrees, and vctrl dips to 0.526 V in the first compares after closure. At ff_hot_high_passives Ko falls to 39.1 MHz/V at the top of the window. The gain cell scales the control by currents that follow VDD/2, which the VCO notes describe with the attempts made.
