# Oscillator, V2I and clock buffer

The clock comes from a three-stage differential ring of delay cells with symmetric loads, biased by the V2I through `vcn` (tails) and `vcp` (loads). A replica loop holds the low level of every cell at `vcp`. Each ring node carries inverted nfet gate capacitance and a trim bank of one, two and four MIM units switched to `vss`, so a higher code lowers the frequency. `d2s` turns the ring output into a CMOS clock.

All sizes and their reasons are beside the devices in `ip/`. Every figure below comes from the schematic, from the command named with its table.

## Ports

| Subcircuit | Ports | Contents |
|---|---|---|
| `vco_cell` | inp inn outp outn vcn vcp vdd vss | Delay cell with a gate-capacitance load (about 94 fF) on each output. inp high pulls outn low |
| `vco_trim` | node trim0 trim1 trim2 vss | Seven units of about 9 fF in groups of 1, 2 and 4 |
| `vco` | trim0 trim1 trim2 vcn vcp outp outn vdd vss | Three `vco_cell`, crossed at the third, six `vco_trim` and `XCstart` |
| `replica_amp` | inp inn out ibias vdd vss | Error amplifier driving `vcn`, plus the fixed share of the sense current into `inp` |
| `replica_half` | vctrl vcn vcp amp vdd vss | Control input and gain cell, sense resistor, corner sink and the half-cell replica that sets `vcp` |
| `v2i` | vctrl vcn vcp ibias vdd vss | `replica_amp` and `replica_half` |
| `d2s` | inp inn out vdd vss | Two symmetric amplifiers, a cross-coupled pair and the output inverter |

Note that `amp` on `replica_half` is the sense node, not the amplifier output, which is `vcn`.

## Bias

The node capacitance moves by less than 1 % over the corners, so the frequency holds if the tail current is the swing times a fixed conductance. The V2I builds that current on the sense node `amp`, held at `vcp`:

| Share | Device | Current at tt | Corner behaviour |
|---|---|---|---|
| Swing over R | `XRs` from `vdd` (about 50 kohm) | about 12 uA | Falls 8 to 15 % at ss and rises 10 to 15 % at ff with the sheet resistance |
| Fixed | `XMfo`, mirrored from `ibias` in `replica_amp` | about 16 uA | Constant |
| Corner sink | `XMk`, 2.54 times the `XMr` branch, (VDD/2 - Vgs)/R | about 8 uA | Small at ss (1.62 V, high threshold, high R), large at ff |
| Control | `XMo` in, `XM4` out | zero at VDD/2 | Follows the sense current |

Every cell tail carries about 3.3 times the sense current. `XRs`, `XMfix` and `XMk` were fitted to the five corners, which leaves code 3 within 157.0 to 167.7 MHz against 119.6 to 208.7 MHz with MIM node loads and `XRs` alone.

The control share is zero at the centre of the window, and the gain cell (`XMd1`, `XMd2`, `XM3`, `XM4`) scales it with the sense current, so Ko follows the swing as the band does. The amplifier's first stage is a wide lvt pair on two 5 uA tails with 53 kohm between their sources, compensated by `XCc` on `d2`. The replica loop feeds back negatively through `XMs` and positively through `XMt` onto `vcp`, and the positive path is strongest at ff_hot, where the swing is smallest.

Supply current at tt, 1.8 V, code 4 and `vctrl` at VDD/2 (hand run of the trim circuit with the V2I, the ring and `d2s` on separate supplies):

| Part | Current | Power |
|---|---|---|
| `v2i` | 194 uA | 0.35 mW |
| `vco` | 201 uA | 0.36 mW |
| `d2s` | 60 uA | 0.11 mW |

## Trim and tuning

`XMcn` and `XMcp` are 3 by 3 um (about 69 fF) rather than 3.5 um, so that the drawn core, with about 30 fF of wiring on every ring node, picks code 3 or 4 at every corner (see the drawn VCO core notes, Band centring).

Frequency in MHz at VDD/2 for every code (`signoff sim signoff/geosyn.toml trim --corner CORNER --samples 0`):

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 198.0 | 193.9 | 201.5 | 189.6 | 178.9 |
| 1 | 187.0 | 180.3 | 188.3 | 180.6 | 170.9 |
| 2 | 176.6 | 167.7 | 175.8 | 172.1 | 163.2 |
| 3 | 167.7 | 157.6 | 165.7 | 164.6 | 157.0 |
| 4 | 158.8 | 147.5 | 155.5 | 157.4 | 150.2 |
| 5 | 151.8 | 139.5 | 147.5 | 151.4 | 144.9 |
| 6 | 144.9 | 132.0 | 139.9 | 145.5 | 139.5 |
| 7 | 139.0 | 125.5 | 133.3 | 140.4 | 134.9 |

The largest step is the first, 7.6 % at ss_cold, where the MIM units are 13.6 % above nominal.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code (picked) | 4 | 3 | 4 | 4 | 3 |
| code_mhz | 158.8 | 157.6 | 155.5 | 157.4 | 157.0 |
| span_margin_pct | 7.6 | 7.5 | 8.0 | 9.1 | 9.5 |
| ko_low_mhz_v | 60.3 | 55.0 | 51.2 | 64.5 | 64.7 |
| ko_high_mhz_v | 56.5 | 55.5 | 49.7 | 59.7 | 59.5 |

`code` is the code nearest 155.52 MHz at VDD/2, a tie going to the higher code, and the span margin and Ko are taken at it here. The band is centred about 3 % high at tt, because the drawn wiring lowers every frequency by a few percent.

Over the ten mismatch samples at each slow corner (`signoff sim signoff/geosyn.toml trim --corner ss_cold,ss_hot -j 2`):

| Figure | ss_cold | ss_hot |
|---|---|---|
| code | 2 to 5 | 3 to 6 |
| span_margin_pct | 6.29 to 8.68 | 5.69 to 7.92 |
| ko_low_mhz_v | 51.1 to 57.1 | 48.6 to 54.9 |
| ko_high_mhz_v | 52.8 to 58.2 | 46.4 to 53.3 |
| f_code0_mhz, one sigma | 11.3 (5.8 %) | 10.1 (5.0 %) |

## Replica loop

The `replica` bench breaks the loop at the amplifier output (1 GH and 1 F), so the output keeps its real load, and a closed copy of `v2i` gives the response of `vcn` to `vctrl`. Each figure is the worst of VDD/2 and VDD/2 ± 0.25 V (`signoff sim signoff/geosyn.toml replica --corner CORNER`).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_margin_deg | 52.6 | 52.5 | 57.3 | 49.1 | 72.4 |
| ugf_mhz | 27.1 | 38.3 | 16.1 | 36.0 | 15.7 |
| v2i_pole_mhz | 43.3 | 94.8 | 30.2 | 58.1 | 21.9 |

The hot corners have the slowest loop, because the sense path has the least gain there and the positive path is largest.

## Start-up

`XCstart` (about 9 fF on node `a`) makes the ring leave its balance point in a noiseless simulator. The `startup` bench ramps the supply and bias in 200 ns with no initial condition, at the reset code 3'b100 and `vctrl` from two 5 kohm resistors. It prints when `clk` reaches 90 % of its final frequency after the ramp, or its first edge after the ramp if it is there already (`signoff sim signoff/geosyn.toml startup --corner CORNER`).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vco_start_ns | 4.7 | 3.8 | 2.3 | 5.4 | 2.7 |
| vco_final_mhz | 159.3 | 147.8 | 155.9 | 157.6 | 150.6 |

## In the loop

The whole loop was run with the present VCO and V2I at two corners (`signoff sim signoff/geosyn.toml loop --corner CORNER --samples 0`, after `make cosim`):

| Figure | tt | ff_hot |
|---|---|---|
| code | 5 | 3 |
| lock_time_us | 2.23 | 2.38 |
| phase_error_ps | 22.8 | 23.4 |
| ripple_mv | 3.26 | 4.06 |
| duty_pct | 50.6 | 50.0 |
| first_error_ns | 4.50 | 1.37 |

The loop picks code 5 at tt where `trim` gives 4, because codes 4 and 5 lie 3.3 and 3.7 MHz from 155.52 MHz, within one count of each other.

## Clock buffer

The tails of `d2s` take their gate from `vdd`, so its current runs from about 40 uA at ss_hot to 115 uA at ff_cold.

## Planted fault

`tests/faults/replica_no_compensation.patch` removes `XCc`. With the patch applied, the replica bench at tt gives a phase margin of -32.6 degrees (unity gain near 126 MHz), against 52.6 degrees on the clean tree.

## Running the benches

| Bench | Runs | Figures | Time of one run |
|---|---|---|---|
| `trim` | Codes 0 to 7 at three control levels in one 2.07 us transient, 80 ns a level | span_margin_pct, ko_low_mhz_v, ko_high_mhz_v, best_code, code, code_mhz, f_code0_mhz to f_code7_mhz | about 35 s |
| `replica` | Three operating points and AC runs | phase_margin_deg, ugf_mhz, v2i_pole_mhz | about 2 s |
| `startup` | 700 ns from the supply ramp | vco_start_ns, vco_final_mhz | about 14 s |

Each `trim` level is measured over two periods from the second rising edge after 45 ns of settling. The mismatch samples run in parallel, and you can limit the cores with `-j`.

## Design failures

Hand runs are ngspice runs of the same circuits outside `signoff`, at the corner named.

| # | Failing case | Fix |
|---|---|---|
| 1 | Sense current from `ibias` alone: one code ran from 0.68 (ss_cold) to 1.58 (ff_hot) times its tt frequency, as the lvt load threshold fell about 0.35 V | `XRs` ties the current to the swing |
| 2 | Regular-threshold input pair: tail at 0.16 V at ss_cold, 1 % of tuning | lvt pair |
| 3 | Single-ended V2I: a share that followed VDD/2 minus a threshold | Input against an internal VDD/2 |
| 4 | Single-stage amplifier could not pull `vcn` below about 1.1 V at ff_hot | Second stage into the `vcn` diode |
| 5 | 1 um sense resistor: about 35 fF on the sense node, phase margin 44 degrees | 0.5 um wide |
| 6 | First stage at 2.5 uA a side: ring started 160 ns after the ramp at ss_cold. A 0.5/2 pair on 20 uA then carried 8 uA at ss_hot (hand run) | Wide degenerated pair |
| 7 | Small lvt mirrors in the sense path: 12 % (one sigma) at ss_cold, four samples of ten missed the span | Long devices in strong inversion |
| 8 | Quarter-size replica: 10 % (one sigma), `vcp` 23 mV off the cells | Full-size half cell |
| 9 | Simple mirror amplifiers in `d2s`: 63 % duty at ff_hot | Both drain currents mirrored to the output |
| 10 | `trim` measured 24 ns after each step, the V2I settles with about 15 ns at ff_hot | Wait of 45 ns |
| 11 | MIM node loads: band 1.74:1 against a trim range of 1.61:1, because the sheet resistance of `XRs` and the MIM are both high at ss | Gate-capacitance node loads and a 2 um MIM unit, 1.36:1 left at code 0 (hand runs) |
| 12 | Resistor as corner sink: 1.06:1 at code 0 (hand runs), but the replica loop crossed unity at 13 MHz at ff_hot | Transistor sink `XMk` |
| 13 | 4/4 pfet mirror: `XMfix` in triode at ss_cold, share 11 to 6.7 uA (hand run) | Wide lvt pair |
| 14 | 2/2 control mirror out of saturation at ff_hot, an 8/2 mirror put the pole at 12.4 MHz | 4/1 mirrors |
| 15 | Additive control share: Ko 42 MHz/V (ss_cold) to 148 MHz/V (ff_hot) | Gain cell |
| 16 | pfet gain cell: no headroom at ff_hot, loop collapsed at the top of the window (hand run) | nfet core |
| 17 | Cascode on VDD/2 for `XM4`: starved at ss_cold, sense current 26 to 42 uA (hand run) | Removed |
| 18 | 4 um2 gain-cell devices and 2 um2 `XMs`: 6.4 % (one sigma) at ss_cold | Four times the area, 5.8 % |
| 19 | `trim` took an edge at the start of a count window early at ff_hot (code 5 read 138.5 MHz instead of 144.8 MHz) | Count from the second edge |

## Attempts on the V2I pole

The row `v2i_pole` (at least 30 MHz) is met at four corners and missed at ff_hot. Each attempt is a full set of `signoff sim signoff/geosyn.toml replica --corner CORNER` runs. Poles are in MHz and margins in degrees.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | Lowest phase margin |
|---|---|---|---|---|---|---|
| 1. Gain cell, 0.5/2 first-stage pair on 20 uA | 35.9 | 23.2 | 15.7 | 62.3 | 18.0 | 61.5 (ff_cold) |
| 2. Degenerated first stage on two 10 uA tails | 31.7 | 100.5 | 13.5 | 48.0 | 21.9 | 39.0 (ss_cold) |
| 3. As 2, with `vcp` filtered at the amplifier input | 23.2 | 47.1 | 15.5 | 35.1 | 1.9 | 56.3 (ff_cold) |
| 4. Wide pair on two 5 uA tails with 40 kohm, corner sink through a mirror | 38.4 | 99.9 | 29.1 | 51.4 | 17.3 | 57.2 (ff_cold) |
| 5. Sink from `XMk`, `XRs` a third larger, 53 kohm (present) | 43.3 | 94.8 | 30.2 | 58.1 | 21.9 | 49.1 (ff_cold) |

In attempt 3 the filter removed the replica's positive path only above 1 MHz, so the response to `vctrl` dropped by that path's share above it, and it was removed. The loop crosses unity more than twice as fast at the cold corners as at the hot ones, and the cold corners set the phase margin, so the hot corners cannot simply be sped up.

## Open items

- The V2I pole is 21.9 MHz at ff_hot against 30 MHz, and 30.2 MHz at ss_hot.
- The mismatch spread is 5 to 6 % (one sigma) at the slow corners, so the samples span four codes. The fixed share (about 16 uA) is mirrored from the bias diode in `geosyn`, whose mismatch moves the frequency too.
- The costs of `XCstart` (frequency, duty and phase) and the duty cycle of `d2s` were measured on the MIM-loaded ring and have not been repeated on the present one.
- `replica_half` has no `ibias` pin, so the fixed share is sourced from `replica_amp` into its `inp` pin.
