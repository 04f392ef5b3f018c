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

## Gain cell

The control share comes from a gain cell that divides a copy of the tail by two diode currents. `XMg` (about 1.5 times the current of `XMs`) is split by the pair `XM3`, `XM4` in the ratio of the diodes `XMd1`, `XMd2`, and the difference goes into the sense node. `XMrx` takes the current of the reference follower `XMr` out of the control side, so `XMd1` carries the pedestal plus (vctrl - VDD/2)/R and `XMd2` the pedestal alone. Neither diode carries the (VDD/2 - Vgs)/R term of the earlier cell, which made Ko follow the supply and the threshold. The zero point is still the VDD/2 divider, so the park lands on it at every supply.

| Part | Device | Current at tt, VDD/2 | Behaviour |
|---|---|---|---|
| Pedestal | `XMp1`, `XMp2`, lvt copies of the bias on `XRp1`, `XRp2` | 14.6 uA each | Follows 1/R as the sink does, 12.4 uA at ss_cold and 17.1 uA at ff_hot |
| Tail share off the diodes | `XMn1`, `XMn2` on `vcn` | 2.7 uA each | Largest at the slow corners (3.1 uA at ss_cold, 1.9 uA at ff_hot) |
| Divided tail | `XMg` | 46.5 uA | 1.47 times `XMs` |

The pedestal follows 1/R, so it cancels the 1/R of `XRc` and Ko is nearly independent of the sheet resistance. The slow corners need the largest tail for the same frequency, and the same control current is then the smallest share of it. `XMn1` and `XMn2` lower the divisor as the tail grows, which holds the relative tuning between ss and ff. The operating points in the device comments come from hand runs of `v2i` closed with the drawn core at the corner, at VDD/2 and VDD/2 ± 0.25 V.

Note that Ko·R, and with it the loop gain K, does not hold to ±20 % over the crossings. With the sheet resistance of res_high_po at 277, 325 and 370 ohm/sq for the low, typical and high passives (the PDK's corner values, without the temperature coefficient) and Ko taken as the mean of both window ends in the `trim` table below, Ko·R runs from -23 % (ff_hot_low_supply) to +19 % (ss_cold_high_supply) of tt, against -13 % to +30 % with the earlier cell. Before `XMfo` was widened (see Replica loop) it ran from -13 % to +25 %.

## Start-up of the replica loop

The sink holds the sense node below `vcp` when no tail current flows, so the replica loop has a second, dead state. `XMsu` lifts the sense node until `XMsl`, a tenth of a load device on `vcp`, carries more than the 0.5 uA of `XMsn`. The amplifier's tails take their gate from their own wide diode `XMtd` (10 uA), so they keep 70 mV above vdsat at the lowest `vcp`.

Power at tt, 1.8 V, code 4 and `vctrl` at VDD/2 (hand run of the trim circuit with the V2I, the ring and `d2s` on separate supplies, average over 180 to 260 ns, bias current not included):

| Part | Power |
|---|---|
| `v2i` | 0.62 mW |
| `vco` | 0.36 mW |
| `d2s` | 0.27 mW |

The V2I and the ring take 0.98 mW. The gain cell added about 0.13 mW to the V2I (0.49 mW before).

## Trim and tuning

`XMcn` and `XMcp` are 3 by 3 um (about 69 fF) rather than 3.5 um, so that the drawn core, with about 30 fF of wiring on every ring node, picks a middle code (see the drawn VCO core notes, Band centring).

Frequency in MHz at VDD/2 for every code, with the drawn and extracted core and the top cell's estimated wire loads on the core's ports (5 fF on `outp` and `outn`, 10 fF on `vcn` and `vcp`, as in `ip/geosyn.spice`), which every bench that places `vco` now carries. The five sign-off corners come from `signoff sim signoff/geosyn.toml trim --corner CORNER --samples 0` and the four crossings from `signoff sim signoff/crossings.toml trim --corner CORNER --samples 0` (ss, 1.98 V is ss_cold_high_supply, ff, 1.62 V is ff_hot_low_supply, ss, low RC is ss_cold_low_passives and ff, high RC is ff_hot_high_passives). The wire loads lower the band by 1 to 2 %:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 193.8 | 184.2 | 189.0 | 199.4 | 185.9 | 188.2 | 181.8 | 190.8 | 221.4 |
| 1 | 182.4 | 170.3 | 176.1 | 188.6 | 177.3 | 173.9 | 173.2 | 180.9 | 206.6 |
| 2 | 170.0 | 156.5 | 162.7 | 178.2 | 167.7 | 159.8 | 163.9 | 170.1 | 191.5 |
| 3 | 163.1 | 148.4 | 154.7 | 171.7 | 162.3 | 151.6 | 158.8 | 164.2 | 182.5 |
| 4 | 154.7 | 139.1 | 145.5 | 164.5 | 155.7 | 142.1 | 152.2 | 156.8 | 172.0 |
| 5 | 148.0 | 131.8 | 138.2 | 158.4 | 150.3 | 134.6 | 147.0 | 150.9 | 163.6 |
| 6 | 142.6 | 125.8 | 132.2 | 153.2 | 145.9 | 128.5 | 142.7 | 146.1 | 157.0 |
| 7 | 138.0 | 120.9 | 127.3 | 149.2 | 142.3 | 123.5 | 139.1 | 142.1 | 151.1 |

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| code (picked) | 4 | 2 | 3 | 6 | 4 | 3 | 4 | 4 | 6 |
| code_mhz | 154.7 | 156.5 | 154.7 | 153.2 | 155.7 | 151.6 | 152.2 | 156.8 | 157.0 |
| best_code | 4 | 2 | 3 | 6 | 4 | 3 | 4 | 4 | 6 |
| span_margin_pct | 9.7 | 8.0 | 8.0 | 11.1 | 9.8 | 8.6 | 7.3 | 8.2 | 7.1 |
| ko_low_mhz_v | 57.5 | 53.9 | 47.0 | 64.6 | 61.6 | 59.6 | 52.7 | 56.2 | 50.3 |
| ko_high_mhz_v | 66.1 | 67.7 | 52.6 | 78.2 | 70.4 | 69.4 | 58.4 | 70.4 | 54.9 |

`code` is the code nearest 155.52 MHz at VDD/2, a tie going to the higher code. The span margin and Ko are taken at `best_code`, the code with the largest span margin. Ko stays within 45 to 80 MHz/V at both window ends at every corner and crossing, from 47.0 MHz/V (ss_hot, bottom of the window) to 78.2 MHz/V (ff_cold, top). The earlier gain cell gave 96.6 MHz/V at ff, 1.62 V and 39.1 MHz/V at ff with high passives.

The `pushing` bench picks the code in the same way at the corner's supply and prints the change of that code's frequency at VDD/2 from 1.62 to 1.98 V (`supply_shift_pct`, row `band_supply_shift`, within ±4 %) and, with `vctrl` held at the corner's VDD/2, the slope over a step of ±50 mV about the corner's supply (`pushing_mhz_v`). Same commands with `pushing` for `trim`:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| code | 4 | 2 | 3 | 6 | 4 | 3 | 4 | 4 | 6 |
| supply_shift_pct | 1.61 | 2.14 | 1.53 | 1.91 | 2.29 | 2.14 | 2.29 | 2.06 | 1.62 |
| pushing_mhz_v | -23.7 | -16.0 | -16.0 | -28.4 | -24.1 | -25.2 | -17.7 | -17.2 | -20.2 |

Over the ten mismatch samples at each slow corner (`signoff sim signoff/geosyn.toml trim --corner ss_cold,ss_hot --samples 10 -j 2`):

| Figure | ss_cold | ss_hot |
|---|---|---|
| code, samples 1 to 10 | 1, 2, 3, 1, 2, 3, 2, 2, 2, 3 | 1, 2, 3, 2, 3, 3, 3, 2, 3, 4 |
| span_margin_pct | 7.38 to 9.68 | 4.90 to 8.38 |
| ko_low_mhz_v | 50.0 to 58.2 | 44.9 to 50.5 |
| ko_high_mhz_v | 60.9 to 73.2 | 50.4 to 58.3 |
| f_code0_mhz, one sigma | 10.0 (5.4 %) | 7.8 (4.1 %) |

Every sample picks a code from 1 to 6, so the row `trim_code_mismatch` is met. Three samples of twenty pick code 1, which leaves one code below them. Sample 1 at ss_hot reads 44.9 MHz/V at the bottom of the window, below the 45 MHz/V that the corners are held to, and its span margin is 4.9 %. Before the gain-cell change sample 2 at ss_cold picked code 0 and the one sigma of f_code0_mhz was 12.5 MHz (6.7 %) there. With `XMfo` at 26.5/1 the same samples picked codes 1 to 3 (four of them code 1). The slow corners still sit in the lower half of the band while ff_cold and ff with high passives pick code 6, so the band cannot simply be moved up (see Attempts on the mismatch).

## Replica loop

The `replica` bench breaks the loop at the amplifier output (1 GH and 1 F), so the output keeps its real load, and a closed copy of `v2i` gives the response of `vcn` to `vctrl`. Each transfer is taken in an AC run of its own, with the other source's AC set to 0. Both sources share the bias node, so a single run read their sum (30.6 MHz at ff_hot where the closed copy alone gives 13.2 MHz). Each figure is the worst of VDD/2 and VDD/2 ± 0.25 V (`signoff sim signoff/geosyn.toml replica --corner CORNER --samples 0`, and `signoff/crossings.toml` for the crossings).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin_deg | 58.1 | 55.6 | 63.8 | 52.0 | 79.4 | 53.9 | 81.0 | 48.8 | 74.2 |
| ugf_mhz | 26.2 | 27.0 | 15.7 | 38.1 | 15.2 | 30.1 | 13.6 | 34.1 | 16.0 |
| v2i_pole_mhz | 47.9 | 49.2 | 31.4 | 65.6 | 23.1 | 56.1 | 20.3 | 58.4 | 27.4 |

The hot corners have the slowest loop, because the sense path has the least gain there, and the V2I pole follows the loop's unity-gain frequency. The row `v2i_pole` (at least 30 MHz) misses at ff_hot (23.1 MHz), and the pole is 20.3 MHz at ff, 1.62 V and 27.4 MHz at ff with high passives, where no row holds it. `XMfo` and `XMfd` are twice as wide as before (53/1 and 24/1), so `XMfo` sits further above vdsat at the hot fast corners and its output resistance keeps the loop's gain there. That raised the pole at ff_hot from 14.4 to 23.1 MHz and took the lowest margin from 50.5 to 48.8 degrees (ss, low RC). The model's own block run of the pole (`benches/model/v2i_pole.sp`, run by hand with the same netlist at code 4) gives 22.6 MHz at ff_hot and 20.0 MHz at ff, 1.62 V.

With the earlier gain cell the one-source figures were:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin_deg | 63.8 | 59.8 | 67.4 | 59.6 | 83.8 | 60.5 | 84.6 | 51.3 | 79.4 |
| v2i_pole_mhz | 42.7 | 39.0 | 25.2 | 69.7 | 13.2 | 65.8 | 10.1 | 45.1 | 18.2 |
| v2i_pole_mhz, model's block run by hand | 40.4 | 38.7 | 25.1 | 63.6 | 13.1 | 61.9 | 10.1 | 42.7 | 18.1 |

## Start-up

`XCstart` (about 9 fF on node `a`) makes the ring leave its balance point in a noiseless simulator. The `startup` bench ramps the supply and bias in 200 ns with no initial condition, at the reset code 3'b100 and `vctrl` from two 5 kohm resistors. It prints when `clk` reaches 90 % of its final frequency after the ramp, or its first edge after the ramp if it is there already (`signoff sim signoff/geosyn.toml startup --corner CORNER --samples 0`, and `signoff/crossings.toml` for the crossings).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss, 1.98 V | ff, 1.62 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|---|---|---|---|
| vco_start_ns | 1.9 | 4.4 | 3.5 | 0.5 | 6.2 | 1.7 | 16.0 | 0.7 | 6.1 |
| vco_final_mhz | 155.0 | 139.3 | 145.7 | 164.5 | 155.9 | 142.3 | 152.4 | 157.0 | 172.3 |

With a 10 ns supply ramp (the `trim` and `pushing` benches) the V2I settles in about 80 ns at tt and slower at 85 C with fast transistors, because the amplifier's inputs start near `vdd`. Both benches count from 145 ns.

## In the loop

The whole loop with the V2I before the gain-cell change (not repeated since; `signoff sim signoff/geosyn.toml loop --corner tt --samples 0` and `signoff sim signoff/crossings.toml loop --corner ff_hot_low_supply --samples 0`, after `make cosim layout`):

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
| duty_pct | 50.8 | 51.1 | 51.2 | 50.5 | 50.6 |
| duty_min_pct to duty_max_pct | 50.6 to 50.8 | 50.8 to 51.1 | 51.0 to 51.2 | 50.3 to 50.5 | 50.4 to 50.6 |

Over the ten mismatch samples at each slow corner (`signoff sim signoff/geosyn.toml vco --corner ss_cold,ss_hot --samples 10 -j 2`), row `duty_cycle_mismatch`, the duty cycle runs from 47.8 to 54.3 % at ss_cold and from 47.7 to 54.9 % at ss_hot (sample 9), one sigma 2.1 to 2.2 %, which leaves 0.15 % to the row's 55 %. Before the gain-cell change it ran from 48.5 to 52.7 % and from 48.8 to 53.6 % (sample 7), one sigma 1.4 to 1.5 %. The new devices in `replica_half` also move the mismatch draws of every device netlisted after them, so this run does not show how much of the change the V2I itself causes. The earlier figures follow. With the earlier V2I sample 7 at ss_hot was 0.6 % above the 53 % the loop was planned with. The spread comes from the small mirrors of the two amplifiers (1/0.35 pfets and 0.5/0.5 nfets). With those mirrors at four times the area (2/0.7 and 1/1) the ten ss_hot samples run from 48.5 to 52.9 % (hand copy of the tree, same command at ss_hot). That change has not been run at the other corners or at ss_cold, so it is not in `ip/d2s.spice`.

## Planted fault

`tests/faults/replica_no_compensation.patch` removes `XCc`. With the patch applied, the replica bench at tt gives a phase margin of -28.6 degrees (unity gain near 128 MHz), against 63.9 degrees on the clean tree at that time. It has not been repeated since the gain-cell change.

## Running the benches

| Bench | Runs | Figures | Time of one run |
|---|---|---|---|
| `trim` | Codes 0 to 7 at three control levels in one 2.07 us transient, 80 ns a level | span_margin_pct, ko_low_mhz_v, ko_high_mhz_v, best_code, code, code_mhz, f_code0_mhz to f_code7_mhz | about 35 s |
| `replica` | Three operating points and AC runs | phase_margin_deg, ugf_mhz, v2i_pole_mhz | about 2 s |
| `startup` | 700 ns from the supply ramp | vco_start_ns, vco_final_mhz | about 14 s |
| `pushing` | Eight codes at the corner's supply in 790 ns, then the chosen code at 1.62 V, 1.98 V and the corner's supply ± 50 mV in 460 ns | supply_shift_pct, pushing_mhz_v, pushing_code, f_low_supply_mhz, f_high_supply_mhz, f_minus_mhz, f_plus_mhz | about 25 s |

Each `trim` level is measured over two periods from the second rising edge after 45 ns of settling. The mismatch samples run in parallel, and you can limit the cores with `-j`.

## Design failures

Hand runs are ngspice runs of the same circuits outside `signoff`, at the corner named. The V2I poles in failures 14, 29 and 30 were read with both AC sources of the `replica` bench in one run, so they are sums and not the pole.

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
| 32 | Pedestal of about 7.8 uA from `ibias` on both diodes (`XMp1`, `XMp2` 2.6/2 on `ibias`), `XRt` 80 um, `XMg` 5.2/1, `XM3` and `XM4` 32/1: at ss_cold Ko fell to 33.4 and 4.9 MHz/V, because `XM3` left saturation under the 4/1 mirror `XMod` at 24 uA. Elsewhere 38.6 (ss_hot) to 70 MHz/V (hand runs) | `XMod` and `XMo` 12/1 |
| 33 | As 32 with `XMod` 12/1 and the reference current subtracted (`XMrx`), pedestal 9.8 uA from `ibias`: Ko 46.2 (ss_hot) to 93.0 MHz/V (ff_hot), about inversely with the sense current, which the ring needs 2.5 times larger at ss than at ff (hand runs) | Pedestal that follows 1/R and a tail share off the diodes |
| 34 | As 33 with the divider at 24/0.5 and 48/0.5, or at 32/1 and 96/1, for deeper weak inversion: the ratio of Ko between ss_hot and ff_hot stayed at 1.8 (hand runs at five points) | Not kept, the division was already exact to 3 % |
| 35 | Fixed-share pfet mirror at four times the area (`XMfd` 24/2, `XMfo` 53/2): phase margin 38.0 degrees at ss, low RC and 38.6 at ff_cold, from the larger output resistance of `XMfo`, with the V2I pole 20.8 MHz at ff_hot. With `XCc` 12.5 um the margin was 46.6 degrees and the pole 15.4 MHz, with 15 um 59.4 degrees and 10.2 MHz (hand runs of the `replica` deck) | Not kept, the margin falls below 45 degrees, and with more `XCc` the pole falls back |
| 36 | `XMfix` 10/4 against the 4/1 bias diode, with `XMfd` 24/2, `XMfo` 53/2 and the gain-cell mirrors `XMcd` to `XMro` at 8/2: the fixed share fell from 44.6 to 41.4 uA at tt and from 42.9 to 37.3 uA at ff, 1.62 V, where `XMfo` had 18 mV above vdsat (hand operating points) | Not kept, a cascode on `XMfo` has no room there |
| 37 | `XMfd` 48/1 and `XMfo` 106/1: V2I pole 28.4 MHz at ff_hot and 24.9 MHz at ff, 1.62 V, phase margin 45.3 degrees at ss, low RC (hand runs of the `replica` deck). With `XCc` 12 um the margin was 51.2 degrees and the pole 22.7 MHz, and 24/1 and 53/1 with `XCc` 11.5 um gave 51.7 degrees and 20.7 MHz | 24/1 and 53/1 with `XCc` unchanged |
| 38 | The gain-cell mirrors `XMcd` to `XMro` at 4/1 carry the 15 to 19 uA pedestal at about 0.4 V of overdrive, and at ff_hot_low_supply `XMco` had 26, -16 and -57 mV above vdsat at vctrl 0.56, 0.81 and 1.06 V, so Ko there fell to 52.7 and 58.4 MHz/V against 61.6 and 70.4 at ff_hot (design review, operating points of the V2I with the extracted core at code 4) | `XMcd` to `XMro` at 12/1. The review's runs gave 121, 80 and 40 mV above vdsat, Ko 57.0 and 64.6 MHz/V and a span margin of 8.7% at ff_hot_low_supply, the replica margin 49.1 degrees at ss_cold_low_passives and the pole 20.2 and 22.9 MHz at ff_hot_low_supply and ff_hot |
| 39 | The README and the datasheet gave the worst of the twenty samples (54.9 %) as the duty cycle over mismatch, but a draw at ss_hot other than those run lies above 55 % and fails the row (reported against the documents, not run here) | Each row gives the samples' worst as not a bound, and `d2s` stays as it is |

## Attempts on the V2I pole

The figures of attempts 1 to 6 were read with both AC sources in one run, so they are the sum of the two transfers and not the V2I pole. At ff_hot attempt 6 reads 13.2 MHz with one source (see Replica loop). Each attempt is a full set of `signoff sim signoff/geosyn.toml replica --corner CORNER` runs. Poles are in MHz and margins in degrees.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | Lowest phase margin |
|---|---|---|---|---|---|---|
| 1. Gain cell, 0.5/2 first-stage pair on 20 uA | 35.9 | 23.2 | 15.7 | 62.3 | 18.0 | 61.5 (ff_cold) |
| 2. Degenerated first stage on two 10 uA tails | 31.7 | 100.5 | 13.5 | 48.0 | 21.9 | 39.0 (ss_cold) |
| 3. As 2, with `vcp` filtered at the amplifier input | 23.2 | 47.1 | 15.5 | 35.1 | 1.9 | 56.3 (ff_cold) |
| 4. Wide pair on two 5 uA tails with 40 kohm, corner sink through a mirror | 38.4 | 99.9 | 29.1 | 51.4 | 17.3 | 57.2 (ff_cold) |
| 5. Sink from `XMk`, `XRs` a third larger, 53 kohm | 43.3 | 94.8 | 30.2 | 58.1 | 21.9 | 49.1 (ff_cold) |
| 6. Bias from `ibias`, `XRs` about 26 kohm, 10 uA amplifier tails | 83.7 | 90.5 | 59.1 | 116.1 | 30.7 | 59.7 (ff_cold) |
| 7. As 6, one source per run | 42.7 | 39.0 | 25.2 | 69.7 | 13.2 | 51.3 (ss, low RC) |
| 8. Gain cell with the pedestal that follows 1/R, one source per run | 48.8 | 51.2 | 32.0 | 67.3 | 14.4 | 50.5 (ss, low RC) |
| 9. As 8 with `XMfd` 24/1 and `XMfo` 53/1 (present) | 47.9 | 49.2 | 31.4 | 65.6 | 23.1 | 48.8 (ss, low RC) |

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

The sense current at ff_hot is a small difference (about 18 uA of 44 uA fixed share less 41 uA sink), so 1 % in the fixed share moves the band there by about 3 % and also moves `v2i_pole`. Every larger mirror changed the fixed share's corner ratio by a few percent, which either pushed ff_cold and ff with high passives to code 7 or dropped the ff_hot pole below 30 MHz (design failures 29 and 30). A longer `XMfix` gives 1.1 % more at ss_cold than at ff_cold, and a shorter one 4.6 % more at ff_hot than at ff_cold (hand runs as above), which can trade these corners once the pole has its own margin.

## Open items

- The row `v2i_pole` misses at ff_hot, 23.1 MHz against 30 MHz, and the pole is 20.3 MHz at ff, 1.62 V. The pole follows the replica loop's unity-gain frequency, which is 2.5 times lower at the hot fast corners than at ss with low passives, where the phase margin (48.8 degrees) sets the loop's speed. A higher output resistance on the sense node raises the hot pole and costs margin at the cold corners (design failures 35 and 37).
- Ko·R holds to -23 % and +19 % of tt over the crossings, not ±20 % (see Gain cell). Ko itself is nearly independent of R.
- Ko is 47.0 MHz/V at the bottom of the window at ss_hot, close to the 45 MHz/V limit.
- The sense current is a difference of the fixed share and the sink, so a 1 % error in the fixed share moves the band by about 3 %, and `v2i_pole` at ff_hot moves with it (see Attempts on the mismatch).
- Over mismatch three samples of twenty pick code 1, so the slow corners keep only one code below them. The fixed share's mirrors were not enlarged (design failures 35 and 36).
- ff_cold and ff with high passives pick code 6, with no code to spare above (code 5 before `XMfo` was widened).
- The divided-period step at the fall of fast is -55.2 ps at tt against ±51.44 ps in the loop run above.
- After a 10 ns supply ramp the V2I takes about 80 ns to settle at tt and longer at 85 C with fast transistors, so the `vco` bench starts code 0 at 120 ns.
- The duty cycle over mismatch reaches 54.9 % (ss_hot sample 9), against 53.6 % before the gain-cell change, when the spread was traced to the small mirrors in `d2s`.
- The costs of `XCstart` (frequency, duty and phase) were measured on the MIM-loaded ring and have not been repeated on the present one.
