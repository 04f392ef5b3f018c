# Oscillator, V2I and clock buffer

The clock comes from a three-stage differential ring of delay cells with symmetric loads, biased by the V2I through `vcn` (tails) and `vcp` (loads). A replica loop holds the low level of every cell at `vcp`. Each ring node carries inverted nfet gate capacitance and a trim bank of one, two and four MIM units switched to `vss`, so a higher code lowers the frequency. `d2s` turns the ring output into a CMOS clock.

All sizes and their reasons are beside the devices in `ip/`. Every figure below comes from the schematic, from the command named with its table.

## Ports

| Subcircuit | Ports | Contents |
|---|---|---|
| `vco_cell` | inp inn outp outn vcn vcp vdd vss | Delay cell with a gate-capacitance load (about 94 fF) on each output. inp high pulls outn low |
| `vco_trim` | node trim0 trim1 trim2 vss | Seven units of about 9 fF in groups of 1, 2 and 4 |
| `vco` | trim0 trim1 trim2 vcn vcp outp outn vdd vss | Three `vco_cell`, crossed at the third, six `vco_trim` and `XCstart` |
| `replica_amp` | inp inn out ibias vdd vss | Error amplifier driving `vcn`, with its own low-overdrive tail bias |
| `replica_half` | vctrl vcn vcp amp ibias vdd vss | Control input and gain cell, sense resistor, fixed share, sink, sense mirror, start-up and the half-cell replica that sets `vcp` |
| `v2i` | vctrl vcn vcp ibias vdd vss | `replica_amp` and `replica_half` |
| `d2s` | inp inn out ibias vdd vss | Two symmetric amplifiers on tails from the bias, a cross-coupled pair and the output inverter |

Note that `amp` on `replica_half` is the sense node, not the amplifier output, which is `vcn`. `ibias` is the gate of the bias diode in `geosyn` (20 uA into a 4/1 nfet).

## Bias

The node capacitance moves by less than 1 % over the corners, so the frequency holds if the tail current is the swing times a fixed conductance. The V2I builds that current on the sense node `amp`, which the amplifier holds at `vcp`. Every cell tail carries twice the current of `XMs`, which is half of the replica tail `XMt` with its drain held at the same voltage by `XMsc`, a half copy of the replica input `XMi`. Only the control input compares with the supply, so the band follows the trim and not the supply.

| Share | Device | Current at tt | Corner and supply behaviour |
|---|---|---|---|
| Swing over R | `XRs` from `vdd` (about 26 kohm) | about 24 uA | Follows the swing and 1/R, not the supply |
| Fixed | `XMfo`, mirrored from `ibias` through `XMfix` and `XMfd` | about 44 uA | Constant |
| Sink | `XMk` on `ibias`, source on `XRk` (about 6 kohm) | about 35 uA | Follows 1/R, flat over process within 5 %, a little larger at 85 C |
| Control | `XMo` in, `XM4` out | zero at VDD/2 | Follows the tail current |

The sink takes most of the 1/R term of `XRs` away, so the sense current is roughly the fixed share plus (swing - 0.9 V)/R. At one transistor corner the band then moves by about 13 % between high and low passives (up with low passives at ss, down at ff), against 25 % at ss with the earlier sink that hung on VDD/2. The control input still compares `vctrl` with the VDD/2 divider (`XRh`, `XRl`), so the park lands on the zero point at every supply, and with `vctrl` held a supply step moves the ring by about -15 to -29 MHz/V, about Ko/2.

The sink holds the sense node below `vcp` when no tail current flows, so the replica loop has a second, dead state. `XMsu` lifts the sense node until `XMsl`, a tenth of a load device on `vcp`, carries more than the 0.5 uA of `XMsn`. The amplifier's tails take their gate from their own wide diode `XMtd` (10 uA), so they keep 70 mV above vdsat at the lowest `vcp`.

Supply current at tt, 1.8 V, code 4 and `vctrl` at VDD/2 (hand run of the trim circuit with the V2I, the ring and `d2s` on separate supplies, average over 180 to 260 ns):

| Part | Current | Power |
|---|---|---|
| `v2i` | 272 uA | 0.49 mW |
| `vco` | 199 uA | 0.36 mW |
| `d2s` | 66 uA | 0.12 mW |

The `d2s` figure was taken with 15 uA tails. The tails now take 80 uA in all, about 50 uA (0.09 mW) more, which has not been measured in this run.

## Trim and tuning

`XMcn` and `XMcp` are 3 by 3 um (about 69 fF) rather than 3.5 um, so that the drawn core, with about 30 fF of wiring on every ring node, picks a middle code (see the drawn VCO core notes, Band centring).

Frequency in MHz at VDD/2 for every code, with the drawn and extracted core and the top cell's estimated wire loads on the core's ports (5 fF on `outp` and `outn`, 10 fF on `vcn` and `vcp`, as in `ip/geosyn.spice`), which every bench that places `vco` now carries. The five sign-off corners come from `signoff sim signoff/geosyn.toml trim --corner CORNER --samples 0` and the four crossings from `signoff sim signoff/crossings.toml trim --corner CORNER --samples 0` (ss, 1.98 V is ss_cold_high_supply, ff, 1.62 V is ff_hot_low_supply, ss, low RC is ss_cold_low_passives and ff, high RC is ff_hot_high_passives). The wire loads lower the band by 1 to 2 %:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 194.1 | 185.5 | 189.3 | 199.0 | 179.0 | 189.2 | 173.8 | 192.4 | 217.7 |
| 1 | 182.5 | 171.6 | 176.3 | 189.2 | 170.4 | 174.8 | 166.0 | 182.4 | 203.2 |
| 2 | 170.2 | 157.7 | 162.9 | 178.7 | 161.1 | 160.7 | 156.8 | 171.6 | 188.4 |
| 3 | 163.4 | 149.5 | 154.9 | 172.5 | 156.1 | 152.5 | 152.2 | 165.6 | 179.5 |
| 4 | 154.8 | 140.2 | 145.7 | 164.3 | 149.6 | 143.0 | 145.6 | 158.2 | 169.5 |
| 5 | 148.2 | 132.7 | 138.4 | 158.4 | 144.5 | 135.3 | 140.7 | 152.2 | 161.0 |
| 6 | 142.7 | 126.8 | 132.4 | 153.9 | 140.2 | 129.3 | 136.5 | 147.3 | 154.4 |
| 7 | 138.2 | 121.7 | 127.4 | 149.4 | 136.8 | 124.2 | 133.2 | 143.3 | 148.8 |

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| code (picked) | 4 | 2 | 3 | 6 | 3 | 3 | 2 | 4 | 6 |
| code_mhz | 154.8 | 157.7 | 154.9 | 153.9 | 156.1 | 152.5 | 156.8 | 158.2 | 154.4 |
| best_code | 4 | 2 | 3 | 5 | 3 | 2 | 2 | 4 | 6 |
| span_margin_pct | 7.8 | 9.2 | 7.4 | 8.5 | 10.3 | 5.6 | 13.1 | 10.8 | 5.6 |
| ko_low_mhz_v | 61.8 | 66.3 | 61.5 | 64.4 | 72.2 | 55.6 | 96.6 | 77.7 | 47.4 |
| ko_high_mhz_v | 51.6 | 51.8 | 48.1 | 56.3 | 61.5 | 47.5 | 75.9 | 62.2 | 39.1 |

`code` is the code nearest 155.52 MHz at VDD/2, a tie going to the higher code. The span margin and Ko are taken at `best_code`, the code with the largest span margin. Ko misses 45 to 80 MHz/V at two crossings, because the control input's gain is set against the VDD/2 divider, whose share falls with the supply (see Open items).

The `pushing` bench picks the code in the same way at the corner's supply and prints the change of that code's frequency at VDD/2 from 1.62 to 1.98 V (`supply_shift_pct`, row `band_supply_shift`, within ±4 %) and, with `vctrl` held at the corner's VDD/2, the slope over a step of ±50 mV about the corner's supply (`pushing_mhz_v`). Same commands with `pushing` for `trim`. These figures were taken before the wire loads were added to the benches and have not been repeated:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| code | 4 | 3 | 3 | 6 | 3 | 3 | 3 | 5 | 6 |
| supply_shift_pct | 1.51 | 1.96 | 1.45 | 1.66 | 2.73 | 1.98 | 2.78 | 1.75 | 1.72 |
| pushing_mhz_v | -23.5 | -17.3 | -20.0 | -22.5 | -24.7 | -18.2 | -28.7 | -22.6 | -15.0 |

Over the ten mismatch samples at ss_cold with the wire loads (`signoff sim signoff/geosyn.toml trim --corner ss_cold --samples 10 -j 3`), and at ss_hot before the wire loads (`signoff sim signoff/geosyn.toml trim --corner ss_cold,ss_hot -j 2`):

| Figure | ss_cold | ss_hot, without wire loads |
|---|---|---|
| code, samples 1 to 10 | 2, 0, 3, 3, 3, 1, 2, 2, 1, 3 | 2, 1, 4, 3, 4, 2, 3, 3, 2, 4 |
| span_margin_pct | 6.68 to 10.03 | 5.89 to 8.39 |
| ko_low_mhz_v | 61.3 to 71.6 | 59.6 to 65.7 |
| ko_high_mhz_v | 46.5 to 58.4 | 45.8 to 53.7 |
| f_code0_mhz, one sigma | 12.5 (6.7 %) | 11.1 (5.8 %) |

Sample 2 at ss_cold picks code 0 (156.5 MHz at code 0, 1.6 % lower than without the wire loads), so the row `trim_code_mismatch` misses in one sample of twenty. The slow corners sit in the lower half of the band while ff_cold and ff with high passives pick code 6, so the band cannot simply be moved up (see Attempts on the mismatch).

## Replica loop

The `replica` bench breaks the loop at the amplifier output (1 GH and 1 F), so the output keeps its real load, and a closed copy of `v2i` gives the response of `vcn` to `vctrl`. Each figure is the worst of VDD/2 and VDD/2 ± 0.25 V (`signoff sim signoff/geosyn.toml replica --corner CORNER --samples 0`, and `signoff/crossings.toml` for the crossings).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin_deg | 63.5 | 59.7 | 67.1 | 59.4 | 83.7 | 60.2 | 84.6 | 51.3 | 79.3 |
| ugf_mhz | 28.9 | 32.8 | 18.1 | 41.5 | 11.1 | 35.4 | 9.2 | 39.7 | 15.5 |
| v2i_pole_mhz | 83.4 | 90.2 | 58.9 | 115.4 | 30.6 | 99.9 | 18.8 | 92.5 | 61.3 |

The hot corners have the slowest loop, because the sense path has the least gain there. The pole meets 30 MHz at the five corners, with 0.6 MHz to spare at ff_hot. At ff, 1.62 V it is 18.8 MHz, which no row holds.

## Start-up

`XCstart` (about 9 fF on node `a`) makes the ring leave its balance point in a noiseless simulator. The `startup` bench ramps the supply and bias in 200 ns with no initial condition, at the reset code 3'b100 and `vctrl` from two 5 kohm resistors. It prints when `clk` reaches 90 % of its final frequency after the ramp, or its first edge after the ramp if it is there already (`signoff sim signoff/geosyn.toml startup --corner CORNER --samples 0`, and `signoff/crossings.toml` for the crossings).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| vco_start_ns | 0.3 | 6.8 | 1.4 | 2.9 | 12.9 | 2.3 | 25.2 | 2.9 | 11.1 |
| vco_final_mhz | 157.0 | 142.0 | 147.6 | 166.9 | 151.5 | 144.8 | 147.6 | 160.4 | 171.4 |

With a 10 ns supply ramp (the `trim` and `pushing` benches) the V2I settles in about 80 ns at tt and slower at 85 C with fast transistors, because the amplifier's inputs start near `vdd`. Both benches count from 145 ns.

## In the loop

The whole loop with this V2I (`signoff sim signoff/geosyn.toml loop --corner tt --samples 0` and `signoff sim signoff/crossings.toml loop --corner ff_hot_low_supply --samples 0`, after `make cosim layout`):

| Figure | tt | ff_hot_low_supply |
|---|---|---|
| code | 4 | 3 |
| residual_pct | 0.88 | -1.11 |
| lock_time_us | 2.54 | 2.49 |
| vctrl_low_v, vctrl_high_v | 0.827, 0.986 | 0.811, 0.904 |
| ripple_mv | 3.48 | 3.13 |
| phase_error_ps | 23.0 | 15.9 |
| duty_pct | 50.4 | 50.5 |
| gear_step_ps | -55.2 | -24.1 |
| power_mw | 1.14 | 0.80 |

At tt the step of the divided period at the fall of fast is -55.2 ps against ±51.44 ps (it was -47.3 ps with the earlier V2I).

## Clock buffer

The tails of `d2s` (`XMta`, `XMtb`) are 8/1 copies of the bias diode, 40 uA each at every corner and supply (they were 3/1 at 15 uA, which left 45.7 % at ss_hot). The `vco` bench measures three cycles in every code and starts code 0 at 120 ns, because at 75 ns the V2I is still settling from the 10 ns ramp at the hot corners (code 0 read 164.2 MHz at ff_hot against 179.0 MHz in `trim`, and that first cycle gave 56.3 %). The worst duty cycle of `clk` over the eight codes (`signoff sim signoff/vco.toml vco --corner CORNER --samples 0`) is:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| duty_pct | 50.7 | 51.0 | 51.2 | 50.5 | 50.6 |
| duty_min_pct to duty_max_pct | 50.5 to 50.7 | 50.8 to 51.0 | 51.0 to 51.2 | 50.3 to 50.5 | 50.4 to 50.6 |

Over the ten mismatch samples at each slow corner (`signoff sim signoff/geosyn.toml vco --corner ss_cold,ss_hot -j 2`), row `duty_cycle_mismatch`, the duty cycle runs from 48.5 to 52.7 % at ss_cold and from 48.8 to 53.6 % at ss_hot (sample 7), one sigma 1.4 to 1.5 %. The row holds 45 to 55 %, but sample 7 at ss_hot is 0.6 % above the 53 % the loop was planned with. The spread comes from the small mirrors of the two amplifiers (1/0.35 pfets and 0.5/0.5 nfets). With those mirrors at four times the area (2/0.7 and 1/1) the ten ss_hot samples run from 48.5 to 52.9 % (hand copy of the tree, same command at ss_hot). That change has not been run at the other corners or at ss_cold, so it is not in `ip/d2s.spice`.

## Planted fault

`tests/faults/replica_no_compensation.patch` removes `XCc`. With the patch applied, the replica bench at tt gives a phase margin of -28.6 degrees (unity gain near 128 MHz), against 63.9 degrees on the clean tree.

## Running the benches

| Bench | Runs | Figures | Time of one run |
|---|---|---|---|
| `trim` | Codes 0 to 7 at three control levels in one 2.07 us transient, 80 ns a level | span_margin_pct, ko_low_mhz_v, ko_high_mhz_v, best_code, code, code_mhz, f_code0_mhz to f_code7_mhz | about 35 s |
| `replica` | Three operating points and AC runs | phase_margin_deg, ugf_mhz, v2i_pole_mhz | about 2 s |
| `startup` | 700 ns from the supply ramp | vco_start_ns, vco_final_mhz | about 14 s |
| `pushing` | Eight codes at the corner's supply in 790 ns, then the chosen code at 1.62 V, 1.98 V and the corner's supply ± 50 mV in 460 ns | supply_shift_pct, pushing_mhz_v, pushing_code, f_low_supply_mhz, f_high_supply_mhz, f_minus_mhz, f_plus_mhz | about 25 s |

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

| 20 | Sink on VDD/2 (`XMk` gate at `vref`): band moved -11 to -24 % from 1.62 to 1.98 V at code 4, and ss with low passives picked code 7 (hand runs) | Fixed share, sink and sense resistor referred to the bias and the swing only |
| 21 | Sense mirror `XMs` (L = 2) against the tail `XMt` (L = 1): ratio 3.23 at ff_hot to 3.60 at ss_cold | `XMs` half of `XMt` at L = 1, its drain held at `rt` by the half copy `XMsc` of `XMi` |
| 22 | Sink larger than the fixed share: the replica loop rested with `vcn` at 0.18 V, the sense node below `vcp` (hand run, tt) | Start-up `XMsu`, off once the replica load carries tail current |
| 23 | Start-up on `vcn` (an nfet from `vdd` held on until a vcn-gated device took 0.5 or 2.5 uA): at ff_hot it either held `vcn` at 0.59 V against the amplifier or let go before the sense node crossed `vcp` (hand runs) | Start-up on the sense node, sensed through the load current |
| 24 | Amplifier tails 16/4 with a 16/4 diode: 1.5 pF on their gate, the V2I took over 150 ns to settle after a 10 ns ramp (hand run, tt) | 8/1 tails and diode at 10 uA |
| 25 | Sink at 22/1 and 4 kohm: it tracked R by 1.24 of 1.34, so low passives still raised the band 23 % at ss (hand runs) | Wider sink (43.7/1) at lower density, sized with the fixed share on nine corners |
| 26 | `XMg` at vds - vdsat of -23 mV at ss_cold_low_passives, VDD/2 - 0.25 V, with `XRt` at 140 um (hand run) | `XRt` 200 um, 54 mV |
| 27 | Gain cell with a pedestal four times larger and `XMg` 4.5 um, to take the supply out of Ko: ss_cold fell to 35 MHz/V at the top of the window (hand run) | Not kept |
| 28 | As 27 with a fixed 4 uA pedestal from `ibias`: ff, 1.62 V at 71/67 MHz/V, but ff, high RC at 45/42 and ss_cold at 46/35 MHz/V (hand run) | Not kept |
| 29 | Fixed share through an L = 2 pfet mirror (`XMfix` 16/1 at 80 uA, `XMfd` 96/2, `XMfo` 49/2): every ss_cold and ss_hot sample picked code 1 to 4, but the longer `XMfo` raised the replica loop gain, phase margin 40.7 degrees at ff_cold and 37.0 at ss, low RC, `v2i_pole` 21.2 MHz at ff_hot | Not kept, see Attempts on the mismatch |
| 30 | Fixed share from `XMfix` 16/1 and `XMfd` 48/1 at L = 1: `v2i_pole` at ff_hot 19.6 MHz with `XMfo` 24.85 um, 26.8 MHz with 25.4 um, and with 26.2 um (38.0 MHz) ff_cold and ff with high passives picked code 7 | Not kept |
| 31 | `d2s` tails at 15 uA: duty 45.7 % at ss_hot. At 40 uA the first cycle of code 0 in the `vco` bench read 56.3 % at ff_hot, while the V2I settled from the ramp | 40 uA tails, and the bench measures code 0 from 120 ns |

## Attempts on the V2I pole

The row `v2i_pole` (at least 30 MHz) is met at the five corners since attempt 6, with 0.7 MHz to spare at ff_hot. Each attempt is a full set of `signoff sim signoff/geosyn.toml replica --corner CORNER` runs. Poles are in MHz and margins in degrees.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | Lowest phase margin |
|---|---|---|---|---|---|---|
| 1. Gain cell, 0.5/2 first-stage pair on 20 uA | 35.9 | 23.2 | 15.7 | 62.3 | 18.0 | 61.5 (ff_cold) |
| 2. Degenerated first stage on two 10 uA tails | 31.7 | 100.5 | 13.5 | 48.0 | 21.9 | 39.0 (ss_cold) |
| 3. As 2, with `vcp` filtered at the amplifier input | 23.2 | 47.1 | 15.5 | 35.1 | 1.9 | 56.3 (ff_cold) |
| 4. Wide pair on two 5 uA tails with 40 kohm, corner sink through a mirror | 38.4 | 99.9 | 29.1 | 51.4 | 17.3 | 57.2 (ff_cold) |
| 5. Sink from `XMk`, `XRs` a third larger, 53 kohm | 43.3 | 94.8 | 30.2 | 58.1 | 21.9 | 49.1 (ff_cold) |
| 6. Bias from `ibias`, `XRs` about 26 kohm, 10 uA amplifier tails (present) | 83.7 | 90.5 | 59.1 | 116.1 | 30.7 | 59.7 (ff_cold) |

In attempt 3 the filter removed the replica's positive path only above 1 MHz, so the response to `vctrl` dropped by that path's share above it, and it was removed. The loop crosses unity more than twice as fast at the cold corners as at the hot ones, and the cold corners set the phase margin, so the hot corners cannot simply be sped up.

## Attempts on the mismatch

A hand run of the V2I alone at its operating point (replica_amp and a copy of replica_half with zero-volt sources in every share, `vctrl` at VDD/2, run through `signoff sim` at ss_cold with the ten mismatch samples) splits the one-sigma spread of the replica tail current `XMt` (5.25 uA of 89.0 uA, 5.9 %) into its shares:

| Share | Nominal at ss_cold | One sigma |
|---|---|---|
| Fixed, `XMfo` | 44.0 uA | 2.20 uA |
| Sink, `XMk` | 29.6 uA | 0.33 uA |
| Swing over R, `XRs` | 27.5 uA | 0.74 uA |
| Control, `XMo` and `XM4` | -0.4 uA | 0.96 uA |
| Ratio of `XMt` to `XMsc` | 2.14 | 0.030 |

The fixed share dominates, and the bias mirror (`XMfix` against the bias diode) and the pfet mirror (`XMfd`, `XMfo`) take about half each. Four times the area of the pfet mirror cut its sigma to 1.64 uA, four times `XMfix` and `XMfd` to 1.60 uA, and both to 1.29 uA, with 3.6 uA (3.8 %) left on the tail current. Four times the pedestal area (`XMp1`, `XMp2`) left the control share at 1.06 uA. In the `trim` bench the frequency sigma at ss_cold fell only from 12.7 to 11.7 MHz (6.3 %), so the rest of the spread comes from the ring and the half-cell replica.

The sense current at ff_hot is a small difference (about 18 uA of 44 uA fixed share less 41 uA sink), so 1 % in the fixed share moves the band there by about 3 % and also moves `v2i_pole`, which has 0.6 MHz to spare. Every larger mirror changed the fixed share's corner ratio by a few percent, which either pushed ff_cold and ff with high passives to code 7 or dropped the ff_hot pole below 30 MHz (design failures 29 and 30). A longer `XMfix` gives 1.1 % more at ss_cold than at ff_cold, and a shorter one 4.6 % more at ff_hot than at ff_cold (hand runs as above), which can trade these corners once the pole has its own margin.

## Open items

- Ko misses 45 to 80 MHz/V at two crossings: 96.6 MHz/V at the bottom of the window at ff, 1.62 V and 39.1 MHz/V at the top at ff with high passives. With the wire loads ss, 1.98 V reads 47.5 MHz/V. The gain cell normalizes the control by currents of (VDD/2 - Vgs)/R, so Ko falls as the supply rises. Design failures 27 and 28 are the attempts.
- The sense current is a difference of the fixed share and the sink, so a 1 % error in the fixed share moves the band by about 3 %, and `v2i_pole` at ff_hot moves with it (see Attempts on the mismatch).
- Over mismatch ss_cold sample 2 picks code 0 (156.5 MHz at code 0). The slow corners sit low in the band and the fast cold and high-passive cases pick code 6, so a share that is larger at ss than at ff, independent of R, is still needed.
- ff_cold and ff with high passives pick code 6, with no code to spare above.
- The divided-period step at the fall of fast is -55.2 ps at tt against ±51.44 ps in the loop run above.
- After a 10 ns supply ramp the V2I takes about 80 ns to settle at tt and longer at 85 C with fast transistors, so the `vco` bench starts code 0 at 120 ns.
- The duty cycle over mismatch reaches 53.6 % (ss_hot sample 7), from the small mirrors in `d2s`.
- The costs of `XCstart` (frequency, duty and phase) were measured on the MIM-loaded ring and have not been repeated on the present one.
