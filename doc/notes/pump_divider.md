# Phase detector, charge pump, loop filter, park and divider

These blocks close the loop around the VCO. The park holds the filter at VDD/2 while calibration counts.

## Phase-frequency detector

The detector (`pfd`) has two identical edge-storing stages, cleared together through a NAND pair and two inverters once both have fired. The reset path is gate delay only, about 210 ps at tt, so both pump branches switch fully on in every cycle and there is no dead zone.

| Port | Direction | Function |
|---|---|---|
| ref, fb | input | Compared on rising edges |
| en | input | Low holds both stages reset |
| up, upb | output | ref leads fb: up is high |
| dn, dnb | output | fb leads ref: dn is high |
| vdd, vss | supply | |

## Charge pump

The pump (`cp`) switches each current source at its source, so no switch touches out. The 20 uA reference is mirrored once from ibias by a W=4 L=1 nfet, and the down current is copied from a replica of the up branch, so up and down match by construction.

The up sources are low-threshold pfets, because a plain pfet needs about 1.2 V of gate drive at 20 uA and L=1, which leaves the reference too little drain voltage at 1.62 V. The down cascode is low-threshold for headroom at out = 0.5 V. Every up switch and its replica copies are pfet_01v8_hvt. At ff_hot and 0.5 V a plain L=0.15 pfet held off leaks 2.6 nA/um against 6 pA/um, for an on-resistance only 15 to 20% higher. The kicks are sized to balance the inner-node tails at tt.

The fast gear adds one 20 uA unit a side onto out and three onto boost, which the top cell ties to vcap. The proportional gain doubles and the integral gain rises five times, so the fast gear keeps a damping near the normal gear's while its crossover doubles. The unit onto out is gated by fast_out instead of fast, which the logic raises at the eighth compare after closure (loop notes, First compares after closure). Each group has its own unit switches, gated by up or dn and its enable, and its own gear switches, so the drift of the boost units' inner nodes stays off vctrl. The W=12 and W=6 dummy gates on upb and dn keep the detector edges where the kicks were sized.

The up sources are W/L 32 at L=0.35 and the up cascodes W/L 60 at L=0.5, and the cascode bias drop is 81 kohm, so the up stack keeps its sources and cascodes in saturation at the top of the window (VDD/2 + 0.25 V) at 1.62 V. The short source keeps the charge of the inner nodes near that of the earlier W=8 L=0.5 source.

| Device (out = VDD/2 + 0.25 V, both switches on, fast high) | vds − vdsat at ff, 1.62 V, 85 C, low passives (V) | at ss, 1.62 V, -40 C, low passives (V) |
|---|---|---|
| `XMpm` up source | 0.116 | 0.049 |
| `XMpc` up cascode | 0.055 | 0.270 |
| `XMpf1` fast up source | 0.087 | 0.040 |
| `XMpfc` fast up cascode | −0.089 | 0.027 |

These come from an operating point of `cp` alone with up, dn and fast held on and out and boost held at the top of the window (a hand deck run through `signoff sim --schematic` at the two crossings, not a project bench). The fast cascode loses the drop of its W=3 gear switch, 0.14 V at ff, 1.62 V, 85 C. Before the change the up source had 2 mV there and −35 mV at the cold crossing, and the fast cascode −104 mV.

| Port | Direction | Function |
|---|---|---|
| up, upb, dn, dnb | input | From `pfd`. upb and dn switch the main currents, up and dnb drive the kicks, up and dn also switch the fast units |
| fast, fastb | input | High adds Ip onto out and 3 Ip onto boost, on both sides |
| out | output | To vctrl |
| boost | output | The three boost units, to vcap |
| ibias | bias | Gate and drain of the top cell's bias diode. The pump takes 25 uA of mirrored current from it |
| vdd, vss | supply | |

## Loop filter and park

The filter (`loop_filter`) has R = 45 kohm as two 22.5 kohm res_high_po between vctrl and vcap, C = 15 pF as nine cap_mim_m3_1 units from vcap, and CH = 0.25 pF from vctrl. R is never switched.

The park (`park`) is a divider of two 5 kohm res_high_po, switched at both ends so that it draws no current once park falls. A transmission gate connects its midpoint to vcap, and vctrl follows through R. With C the time constant is 40 to 44 ns.

| Cell | Port | Direction | Function |
|---|---|---|---|
| `loop_filter` | vctrl | inout | Pump output and VCO control |
| `loop_filter` | vcap | inout | Top of C, driven by boost and by `park` |
| `park` | park, parkb | input | High powers the divider and closes the gate |
| `park` | vcap | inout | Top of C |

## TSPC flip-flop and divide-by-8

The flip-flop (`tspc`) is a nine-transistor TSPC stage with static output inverters and an active-high reset. In reset every internal node agrees with q high whatever the clock does, so a stage whose clock is high at release does not toggle. The divider (`div8`) ripples through three toggling stages and resets to q high, so out falls on the 4th clk rise after run rises and rises on the 8th.

| Cell | Port | Direction | Function |
|---|---|---|---|
| `tspc` | clk, d | input | Data sampled on the clk rise |
| `tspc` | rst | input | High holds q high |
| `tspc` | q, qb | output | |
| `div8` | clk | input | VCO clock from d2s |
| `div8` | run | input | Low holds every stage reset |
| `div8` | out | output | clk / 8, to fb |

## Benches

You run each bench from the project root, one corner at a time:

```
signoff sim signoff/geosyn.toml pump --corner tt
signoff sim signoff/geosyn.toml divider --corner tt
```

The `pump` bench drives `pfd` through 50 ohm with 200 ps edges and steps out from 0.5 to 1.1 V. Each level has six reference cycles (two in phase, ref leading by 10 ns, fb leading by 10 ns, two in phase), and the charge and edges are taken five periods after the step because the inner nodes take tens of ns to relax. Two more copies, each with one side held off, show the up and down edges apart, and boost is tied to out on every pump. A third pump runs in phase at VDD/2 while fast rises and falls 16 cycles apart. In the loop 1 fC on vctrl moves the divided period by about 17 ps.

| Figure | Meaning |
|---|---|
| mismatch_pct | Worst \|Iup − Idn\| over the mean from 0.5 to 1.1 V |
| skew_ps | Worst difference of the up and down current edges at half current, turn-on or turn-off |
| charge_fc | Worst charge into out over the last in-phase cycle |
| fast_up_ua, fast_down_ua | Fast-gear currents at 0.8 V |
| power_uw | Detector, pump and bias diode in phase |
| gear_charge_fc | Charge of the four cycles from 5 ns before the fall of fast, less that of the four in-phase cycles after them |

The `divider` bench feeds `d2s` from a 155.52 MHz sine with its real loads. run rises while clk is low, falls during a count and rises again, and first_edge and first_edge_restart count the clk rises from each run rise to the next out rise. Both must be 8.

## Results

The pump figures come from `signoff sim signoff/geosyn.toml pump --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on the schematics. The divider figures come from the same command with the `divider` bench. Only tt of the divider was run again after the pump change, because the detector did not change.

| Corner | mismatch_pct | skew_ps | charge_fc | fast up / down (uA) | power_uw | gear_charge_fc |
|---|---|---|---|---|---|---|
| tt | 1.33 | 102 | 0.27 | 74.5 / 74.9 | 142 | 0.36 |
| ss_cold | 1.85 | 197 | 1.53 | 68.8 / 71.5 | 122 | 0.40 |
| ss_hot | 1.45 | 277 | 0.55 | 72.1 / 73.0 | 125 | 0.67 |
| ff_cold | 1.54 | 44 | 0.22 | 79.8 / 76.4 | 160 | 0.27 |
| ff_hot | 1.05 | 51 | 1.35 | 81.2 / 78.4 | 166 | 0.33 |

The largest turn-on skews lie at out = 0.5 V, where nd already sits near its on level between pulses, and at ss_hot and 1.1 V the up current crosses half 202 ps before the down current. The turn-off skew is 11 to 72 ps over the corners and window, most of it the lag of the up-side detector outputs.

| Corner | first_edge | first_edge_restart | ratio | period_ns | power_uw |
|---|---|---|---|---|---|
| tt | 8 | 8 | 8.000 | 51.44 | 13.3 |
| ss_cold | 8 | 8 | 8.000 | 51.44 | 10.4 |
| ss_hot | 8 | 8 | 8.000 | 51.44 | 11.0 |
| ff_cold | 8 | 8 | 8.000 | 51.44 | 15.7 |
| ff_hot | 8 | 8 | 8.000 | 51.44 | 17.0 |

These hand runs use the kit's combined model file and nominal resistors and capacitors:

| Check | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Detector input buffer skew, ref (50 ohm, 200 ps) against fb (kit buffer), ps | 18 | 13 | 14 | 13 | 14 |
| Detector reset delay from the later stage to rst, ps | 210 | 262 | 275 | 172 | 182 |
| Park time constant with C, ns | 42 | 42 | 44 | 40 | 43 |
| Park error against VDD/2, mV | −1 | −10 | 1 | −4 | 2 |
| Park supply current after calibration, nA | 0.04 | 0.01 | 0.3 | 0.0 | 9 |
| Fast switch resistance at the window ends, kohm | 0.47 / 0.59 | 0.83 / 1.23 | 0.81 / 0.73 | 0.25 / 0.49 | 0.31 / 0.40 |

In hand runs at 1.62 V, with clk driven through a kit clkbuf_4 from 50 ohm and 100 ps edges, the divider also divides by 8 with first_edge = 8 at 202 and 333 MHz at ss_cold and at 202 and 400 MHz at ss_hot.

## Design failures

Bench figures marked (old bench) were taken before the pump bench's settling fix below.

### Bias, switches and detector

- Sources mirrored straight from ibias at 0.3 V of drain voltage gave 16.7 uA instead of 20 uA, and a W=1 L=4 cascode diode put the up source in triode. The replica chain, low-threshold pfets and resistor-set cascode gates fixed both.
- L=0.35 pfet cascodes left the up source 0.16 V at ss_cold, and the up current fell 5% over the window. An L=0.5 cascode and a 76 kohm bias drop give 1.9%.
- L=1 cascodes delayed the current by 0.4 ns into a 1 ns tail (3 fC a cycle). The inner nodes also drifted 0.1 to 0.2 V over the period (3 to 7 fC of up tail). The cascodes were made small and the kicks added, which balance the tails at tt only.
- Fast units behind the main switches gave 50 uA, because the shared drop degenerated every source. One W=12 unit switch then gave 80.5 uA at tt and 86.7 uA at ff_cold (old bench). W=7 up and W=3.5 down bring it within 2% of the earlier current there.
- The park was 21 mV low at ss_cold with a W=10 top and W=4 bottom switch. A W=16 top switch brings it within 10 mV.
- Four delay inverters gave a reset delay of 266 ps at tt and 357 ps at ss_hot. Two were removed.

### Leakage at ff_hot

Before the up switches were changed, a `loop` run at ff_hot (`signoff sim signoff/geosyn.toml loop --corner ff_hot --samples 0`, schematics) gave 129 ps of static phase error and 8.7 mV of ripple, with about 50 nA leaking from the up side between pulses. A hand transient at out = 0.8 V put 51 nA in the fast up branch alone, because pfw is pulled to vdd at every up pulse and the plain L=0.15 gear switch then holds off about 0.45 V. With every up switch high-threshold the loop run gave 22.9 ps and 4.0 mV (pump before its fast-gear change), and the bench charge at ff_hot went from 2.63 fC to −1.1 to −1.6 fC, negative because the kicks had been balanced against part of the leak.

### Benches

- The divider bench stopped with "timestep too small" 480 ns in, where breakpoints fell femtoseconds apart. It sets `.option minbreak=1e-14`.
- Currents read through an ideal source on out rang under trapezoidal integration. The pump bench uses `method=gear`.
- The pump bench measured 0.5 V in the second cycle after en rose and every other level 31 ns after its step, before the inner nodes settled. At tt, repeating the first group moved the 0.5 V charge from −0.77 to 0.43 fC and its turn-on skew from 128 to 89 ps. Each level now has six cycles and is measured five periods after its step.

### Attempts on the gear change step

At the fall of fast the divided period stepped by 55 to 280 ps and restarted the lock count, and one ss_cold mismatch sample locked in 3.46 us (`signoff run signoff/geosyn.toml`, drawn VCO core). The fast gear then had 4 Ip and R/2, so each correction was twice that of the normal gear and any phase error left after 16 cycles became a period step.

1. Half-size dummies on the gate that shorted half of R. Its charge fell from about 12 fC to 0.1 fC (hand run of the pump and filter at tt).
2. Fast units gated by up and dn behind gear switches. The fast gear's in-phase offset went from +5.4 fC a cycle (normal gear −0.2 fC) to −2.0 fC.
3. Fast units fed with up and dn delayed by 1.6 reset pulses. The offset was gone, but a period-2 cycle appeared (step −134 ps at tt). Reverted.
4. Fast units on vcap through boost, with R never switched (kept). Its step at each corner is in the design review, finding 15.

### Gear change charge

The fall of fast added about 2 fC to vctrl (gear_charge_fc 1.96 fC at tt, 2.71 fC at ss_cold, 2.11 fC at ss_hot, 1.81 fC at ff_cold, 1.05 fC at ff_hot, old bench). The gear switch edge lifted the unit sources, and the dead units' inner nodes drifted into out for microseconds. Unit switches gated by fast, with the gear switches, bring it to 0.27 to 0.67 fC. In hand transients (`ngspice -b` of one detector and the pump on the schematics), holding the unit sources, moving the gear switch next to vdd and gating the unit switches alone each left more charge at tt, and a transmission gate as gear switch put −1.47 fC on out.

Once the unit onto vctrl took its own enable, fast_out, from the logic, the pump bench first tied fast_out to fast, and then gave it a buffer of its own as the logic's view does. With the own buffer and the balancing dummy `XMgdm` at W = 0.9, gear_charge_fc was 0.07 (tt), 0.30 (ss_cold), 0.15 (ss_hot), 0.84 (ff_cold) and 1.11 fC (ff_hot), against 1 fC. At W = 1.3 and 1.6 it rose to 0.46 and 0.75 fC at tt and 1.63 and 2.02 fC at ff_hot. At W = 0.6 it gave 0.22 (tt), 0.36 (ss_hot), 0.48 (ff_cold) and 0.74 fC (ff_hot), which is kept (`signoff sim signoff/geosyn.toml pump --corner C --samples 0` on copies of the tree with each width).

### Attempts on skew and charge

Each attempt was run on the bench at every corner (`signoff sim signoff/geosyn.toml pump --corner C`, schematics, with the fast-gear change except in attempt 1). None met skew_ps or charge_fc at every corner, so the source-switched pump with its sized kicks is kept.

| Attempt | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1. Current steering | skew_ps | 325 | 472 | 500 | 240 | 232 |
| | charge_fc | 0.41 | 0.46 | 1.61 | 0.62 | 0.51 |
| | mismatch_pct | 1.52 | 3.70 | 4.73 | 1.25 | 1.17 |
| 2. Buffered lines of equal load | skew_ps | 54 | 93 | 453 | 214 | 47 |
| | charge_fc | 1.76 | 0.31 | 1.89 | 1.30 | 3.13 |
| 3. Buffered lines, smaller up kicks | skew_ps | 106 | 134 | 447 | 222 | 238 |
| | charge_fc | 0.31 | 1.30 | 0.65 | 1.00 | 2.37 |
| 4. Down lines loaded like the up lines | skew_ps | 53 | 73 | 218 | 39 | 60 |
| | charge_fc | 0.35 | 1.89 | 0.69 | 0.50 | 1.19 |
| Kept design | skew_ps | 102 | 197 | 277 | 44 | 51 |
| | charge_fc | 0.27 | 1.53 | 0.55 | 0.22 | 1.35 |

1. Both sources always on, each current steered to out or to a dump node by transmission gates. The tails were gone, but every gate at out put up to about 2 fC on out at each edge, which dummies cancel only if up and upb switch within about 1 ps. Reverted.
2. All four detector lines buffered through equal inverters and loaded to the 55 fF of the up kicks. The turn-off skew at tt fell from 43 to 18 ps, but the kicks, sized for the old edges, left the charge in the table.
3. Attempt 2 with smaller up kicks (W=12 on ps, W=5 on pd). The kick charge scales with vdd and the tails do not, so the charge still moved with the corner.
4. dn and dnb loaded with nfet gates (W=2 L=0.6 and W=4 L=1.2) to match upb and up. The worst skew fell to 218 ps, but the charge rose at four corners.

Trials before the settling fix:

- Cascode gates switched to the rails between pulses removed the tails (0.00 fC in a hand run at tt), but the current turned on 186 to 206 ps late and the gate swing reached out through the overlap. The bench gave 1.71 fC and 44 ps at tt, and 1.90 fC and 74 ps with a wider down cascode and W=8 pass devices (old bench).
- A W=8 L=0.35 up cascode with a half-size pd kick raised the mismatch at tt to 1.68%, and the up tail stayed (1.77 fC against 1.37 fC in a hand run). With the doubled upb inverter below also in, the bench gave 142 ps and 1.23 fC at tt (old bench). Reverted.
- A doubled upb inverter with a W=6 nfet on dn cut the detector skew at tt to 15 and 18 ps, but the up current, set by the kicks as much as by upb, gave 137 ps and 1.56 fC at tt (old bench). Reverted.
- Low-threshold up kicks brought the charge at ss_cold from 0.6 to 1.0 V to 0.33 to 0.86 fC (old bench), but the up current crossed half 90 to 145 ps early and the peak-to-peak charge within the cycle rose from 1.6 fC to 2.3 to 2.7 fC in hand runs.

### Attempts on the headroom

Each attempt changed the up stack or the gear switches and was run on the pump bench (`signoff sim signoff/geosyn.toml pump --corner C` on a copy of the tree, schematics) and the operating-point deck above. Charge and skew are the rows of the same name. The fast cascode's figure is vds − vdsat at ff, 1.62 V, 85 C.

| Attempt | tt skew, charge, gear charge | Other corners | Fast cascode (V) |
|---|---|---|---|
| 1. Up sources W=16 L=0.5, cascodes W=18, gear switches W=16 | 190 ps, 0.54 fC, −1.20 fC | | +0.024 |
| 2. As 1 with cascodes W=30 and larger up kicks | 165 ps, 1.76 fC, −0.44 fC | | |
| 3. As 1 with gear switches W=8 and a smaller up_source kick (W=6) | 249 ps, 0.21 fC, −0.23 fC | ff_hot_low_supply charge 1.27 fC | −0.007 |
| 4. As 3 with gear switches W=12 | 249 ps, 0.21 fC, 0.15 fC | gear charge 2.50 fC at ff_hot, 1.24 fC at ff_hot_low_supply | +0.014 |
| 5. As 4 with gear switches W=10 and the unit on out | | gear charge 2.06 fC at ff_hot | |
| 6. Up sources W=11.2 L=0.35, cascodes W=21 L=0.35, gear switches W=3 | 108 ps, 0.69 fC, −0.17 fC | mismatch 3.01% at ss_cold_low_passives | −0.089 |
| 7. As 6 with cascodes W=30 L=0.5 (kept) | 159 ps, 0.67 fC, 0.02 fC | mismatch 2.39% at ss_cold_low_passives | −0.089 |

Wide gear switches give the fast cascode its headroom, but their channel charge moves with the corner by about 2 fC, which breaks the gear-change row at the fast corners. Wide sources at L=0.5 load the inner nodes and double the turn-on skew, which raised the ripple of a tt loop run to 7.2 mV. The kept design trades the fast cascode's headroom at that crossing for the gear-change charge. The fast units act only in the 16 cycles after closure, where a shortfall at the top of the window slows the pull towards that end.

## Open items

- charge_fc misses 0.3 fC at ss_cold (1.53 fC), ss_hot (0.55 fC) and ff_hot (1.35 fC), and is met at tt and ff_cold. Each side still carries up to 6 fC of tail that the kicks only balance. Kicks driven between vdd and a bias line, so that their swing follows the inner nodes, are not tried yet.
- skew_ps misses 20 ps at every corner (44 to 277 ps). The turn-on skew comes from the out-dependent off levels of nd and pd, the turn-off skew from the heavier up-side lines, and matching the line loads moves the charge.
- The fast gear gives 69 to 81 uA rather than 80 uA.
- The reset delay is 262 to 275 ps at the slow corners, above the 250 ps aimed for.
