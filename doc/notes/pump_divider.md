# Phase detector, charge pump, loop filter, park and divider

These blocks close the loop around the VCO. The phase-frequency detector compares ref with fb from the divide-by-8, the charge pump turns its up and down pulses into current on vctrl, and the loop filter integrates that current. The park holds the filter at VDD/2 while calibration counts, and the divider takes the VCO clock from d2s down to the reference rate.

## Phase-frequency detector

The detector (`pfd`) has two identical edge-storing stages, one on ref and one on fb. Each stage has an arm node that charges while its input is low, and a fired node that falls on the next rising input edge when the stage is armed. When both stages have fired, a NAND pair raises rst through two more inverters, which clears both arm nodes. The reset path is made of gate delay only, about 210 ps at tt from the later stage to rst, so both pump branches switch fully on in every cycle and there is no dead zone.

Both inputs pass identical two-inverter buffers. Each side drives its true output (up, dn) through a transmission gate and its complement (upb, dnb) through an inverter from the same node, so upb falls when dn rises. When en is low, rst is held high and neither output can fire.

| Port | Direction | Function |
|---|---|---|
| ref, fb | input | Reference and divided clock, compared on rising edges |
| en | input | Low holds both stages reset |
| up, upb | output | ref leads fb: up is high |
| dn, dnb | output | fb leads ref: dn is high |
| vdd, vss | supply | |

## Charge pump

The pump (`cp`) switches each current source at its source, so the switches never touch out. Every branch is a switch, a current source and a cascode. The 20 uA reference is mirrored from ibias once, by a W=4 L=1 nfet whose drain sits near the diode voltage. That current sets vbp in a replica of the up branch that is diode-connected through its cascode. A copy of the up branch then feeds a replica of the down branch, which sets vbn, so the down current is a copy of the up current and not a second copy of ibias. Up and down therefore match by construction, and the pin current sets only Ip itself. The cascode gates come from quarter-size diodes standing on 76 kohm and 64 kohm resistors, which leaves the source and switch 0.3 to 0.4 V below each cascode.

Low-threshold pfets carry the up current because a plain pfet needs about 1.2 V of gate drive at 20 uA and L=1, which would leave the reference with too little drain voltage at 1.62 V. The down cascode is a low-threshold nfet for headroom at out = 0.5 V.

Every switch on the up side is a high-threshold pfet (pfet_01v8_hvt), and so are the always-on switch copies in the replicas, so that each copy still drops what its switch drops. With its gate at its source, a plain pfet at L = 0.15 leaks 2.6 nA/um at ff_hot and 0.5 V, while the high-threshold device leaks 6 pA/um for an on-resistance only 15 to 20% higher. The unit switch of the fast units needs this most, because in the slow gear it holds off the whole drop from vdd to the decayed unit sources.

After a switch opens, the inner nodes of its branch drift towards cut-off for the rest of the reference period, and their charge reaches out as a long tail. Four small devices driven by up and dnb act as charge kicks that move those nodes to their off levels when the switch opens and back when it closes. They are sized to balance the two tails at tt.

While fast is high, a second set of three 20 uA units is added on each side, which gives about 75 uA in all at tt instead of the nominal 80 uA. Each set has one unit switch at its sources, driven by the NAND of up and fast (and of dn and fast on the down side) through a small buffer, so the units switch with their side only in the fast gear. The cascodes of the units reach the pump's second output, boost, through a gear switch, a pfet driven by fastb on the up side and an nfet driven by fast on the down side. The top cell ties boost to vcap, so the fast units charge C directly and the fast gear raises the loop's integral gain four times while its proportional gain, and the kick that each pulse puts on CH, stay those of the normal gear. In the slow gear the units rest cut off and apart from boost, and the charge of their inner nodes, which drift for microseconds after the last fast pulse, stays off vctrl. The two gear switches have the same width, so most of their gate and channel charge cancels near VDD/2 as the gear changes. The nfet still puts about 0.9 fC more on boost than the pfet at every corner, and a W=0.9 nfet on boost, turned on by fastb, takes that back.

The unit switches are no longer driven by upb and dn, so two dummy gates of the size of the former unit switches (W=12 and W=6) stay on those lines. This keeps the detector edges where the kicks were sized. Without them the turn-on skew at tt went from 101 to 136 ps and the in-phase charge from 0.27 to 0.78 fC.

| Port | Direction | Function |
|---|---|---|
| up, upb, dn, dnb | input | From `pfd`. upb switches the up current and dn the down current, up and dnb drive the kick devices, and up and dn also drive the fast unit switches in the fast gear |
| fast, fastb | input | High adds 3 Ip to both sides |
| out | output | To vctrl |
| boost | output | The fast units, to vcap |
| ibias | bias | Gate and drain node of the top cell's bias diode. The pump takes 25 uA of mirrored current from it |
| vdd, vss | supply | |

## Loop filter

The filter (`loop_filter`) places R = 45 kohm between vctrl and vcap as two 22.5 kohm res_high_po in series, C = 15 pF from vcap to vss as nine equal cap_mim_m3_1 units, and CH = 0.25 pF from vctrl to vss. R is never switched. The fast gear reaches C through the pump's boost output instead.

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | Pump output and VCO control |
| vcap | inout | Top of C, driven by the pump's boost output and by `park` |
| vss | supply | |

## Park

The park (`park`) is a divider of two 5 kohm res_high_po from vdd to vss, switched at both ends by devices that conduct only while park is high, so it draws no current after calibration. A transmission gate connects its midpoint to vcap, and vctrl follows through R. The Thevenin resistance with C gives a time constant of 40 to 44 ns.

| Port | Direction | Function |
|---|---|---|
| park, parkb | input | High powers the divider and closes the gate |
| vcap | inout | Top of the filter capacitor |
| vdd, vss | supply | |

## TSPC flip-flop and divide-by-8

The flip-flop (`tspc`) is a nine-transistor positive-edge TSPC stage with static output inverters and an active-high reset. In reset, x is held low, y high and z low, so q is high and every internal node agrees with that state whatever the clock does. A stage whose clock is high when reset is released therefore does not toggle. The reset needs its complement, which a small inverter inside the cell provides.

The divider (`div8`) is a ripple of three toggling stages, each with d tied to its own qb. The first is clocked by clk and the next two by the q of the stage before. A kit inverter turns run into rst. Every stage resets to q high, so the chain counts down from 7 and out first rises on the 8th clk rise after run rises. out is high while run is low, falls on the 4th clk rise and rises on the 8th.

| Port | Direction | Function |
|---|---|---|
| clk | input | `tspc`: clock. `div8`: VCO clock from d2s |
| d | input | `tspc` only: data, sampled on the clk rise |
| q, qb | output | `tspc` only |
| rst | input | `tspc` only: high holds q high |
| run | input | `div8` only: low holds every stage reset |
| out | output | `div8` only: clk / 8, to fb |
| vdd, vss | supply | |

## Verification

You run the two benches from the project root, one corner at a time:

```
signoff sim signoff/geosyn.toml pump --corner tt
signoff sim signoff/geosyn.toml divider --corner tt
```

The `pump` bench drives `pfd` from ref and fb through 50 ohm with 200 ps edges and en through a kit buffer. The pump under test has out held by a source that steps from 0.5 to 1.1 V. For each level the bench runs six reference cycles: two in phase, one with ref leading by 10 ns, one with fb leading by 10 ns and two more in phase. Each step of out comes 40 ns after the last in-phase pulse of the level before. The currents come from the 10 ns leads, and the charge and the edges come from the last in-phase cycle, five periods after the step, because the inner nodes of the pump take tens of ns to relax after out moves. A second detector drives two more pump copies, one with its down side held off and one with its up side held off, so the up and down current edges are seen apart while every detector output keeps the load of one pump. The last group repeats the leads at 0.8 V in the fast gear. Every pump on the bench has its boost output tied to out, so the figures are those of both outputs together. A third detector sees one reference source on both inputs, so its own pump runs exactly in phase with out held at VDD/2. The fast input of that pump rises and falls at ref falling edges 16 cycles apart, as in the loop. The gear charge is the charge of the four cycles from 5 ns before the fall of fast, less that of the four in-phase cycles after them. In the loop, 1 fC on vctrl moves the divided period by about 17 ps. The bench prints one line per level while it runs, and then these figures:

| Figure | Meaning |
|---|---|
| mismatch_pct | Worst \|Iup − Idn\| over the mean, over 0.5 to 1.1 V, from the 10 ns leads |
| skew_ps | Worst difference between the up and down current edges at half current, turn-on or turn-off, in the last in-phase cycle |
| charge_fc | Worst magnitude of the charge into out over the last in-phase cycle |
| fast_up_ua, fast_down_ua | Currents in the fast gear at 0.8 V |
| power_uw | Detector, pump and bias diode in phase |
| gear_charge_fc | Magnitude of the charge that the fall of fast adds to an in-phase pump at VDD/2 |

The `divider` bench feeds `d2s` from a differential sine source at 155.52 MHz through 50 ohm, swinging from vdd down to 0.6 V below it, and loads clk with a clkbuf_4 and fb with a detector input. run rises through a kit buffer a quarter period after the inputs cross downwards, so clk is low at that moment, then falls during a count and rises again. The bench counts the clk rises from each run rise to the next out rise (first_edge and first_edge_restart, both must be 8) and prints the output period, its ratio to the clk period and the divider power.

### Results

The pump figures below come from `signoff sim signoff/geosyn.toml pump --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on the schematics. The divider figures come from the same command with the `divider` bench, and only tt was run again after the pump change, because the detector did not change. The largest turn-on skews lie at out = 0.5 V, where nd already sits near its on level between pulses, so the down current starts as soon as dn rises. From 0.7 to 1.0 V the turn-on skew is within 13 ps at tt, 15 to 17 ps at ff_cold, within 3 ps at ff_hot, 40 to 49 ps at ss_cold and 4 to 60 ps at ss_hot. At ss_hot and 1.1 V the up current crosses half its value 202 ps before the down current. The turn-off skew is nearly the same at every level (39 to 44 ps at tt, 11 to 26 ps at ss_cold, 63 to 72 ps at ss_hot, 21 to 28 ps at ff_cold and 43 to 51 ps at ff_hot), and most of it is the lag of the up-side detector outputs behind the down-side ones. The in-phase charge spans −0.05 to −0.27 fC at tt, 1.19 to 1.53 fC at ss_cold, −0.55 to 0.44 fC at ss_hot, −0.05 to −0.22 fC at ff_cold and −0.99 to −1.35 fC at ff_hot over the window.

| Corner | mismatch_pct | skew_ps | charge_fc | fast up / down (uA) | power_uw | gear_charge_fc |
|---|---|---|---|---|---|---|
| tt | 1.33 | 102 | 0.27 | 74.5 / 74.9 | 142 | 0.36 |
| ss_cold | 1.85 | 197 | 1.53 | 68.8 / 71.5 | 122 | 0.40 |
| ss_hot | 1.45 | 277 | 0.55 | 72.1 / 73.0 | 125 | 0.67 |
| ff_cold | 1.54 | 44 | 0.22 | 79.8 / 76.4 | 160 | 0.27 |
| ff_hot | 1.05 | 51 | 1.35 | 81.2 / 78.4 | 166 | 0.33 |

A `loop` run at ff_hot on the schematics with the pump before its fast-gear change (`signoff sim signoff/geosyn.toml loop --corner ff_hot --samples 0`) gave a static phase error of 22.9 ps and a control ripple of 4.0 mV. Before the up switches were changed, the same bench gave 129 ps and 8.7 mV there.

| Corner | first_edge | first_edge_restart | ratio | period_ns | power_uw |
|---|---|---|---|---|---|
| tt | 8 | 8 | 8.000 | 51.44 | 13.3 |
| ss_cold | 8 | 8 | 8.000 | 51.44 | 10.4 |
| ss_hot | 8 | 8 | 8.000 | 51.44 | 11.0 |
| ff_cold | 8 | 8 | 8.000 | 51.44 | 15.7 |
| ff_hot | 8 | 8 | 8.000 | 51.44 | 17.0 |

These hand runs were made with the kit's combined model file and nominal resistors and capacitors at each corner:

| Check | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Detector input buffer skew, ref (50 ohm, 200 ps) against fb (kit buffer), ps | 18 | 13 | 14 | 13 | 14 |
| Detector reset delay from the later stage to rst, ps | 210 | 262 | 275 | 172 | 182 |
| Park time constant with C, ns | 42 | 42 | 44 | 40 | 43 |
| Park error against VDD/2, mV | −1 | −10 | 1 | −4 | 2 |
| Park supply current after calibration, nA | 0.04 | 0.01 | 0.3 | 0.0 | 9 |
| Fast switch resistance at the window ends, kohm | 0.47 / 0.59 | 0.83 / 1.23 | 0.81 / 0.73 | 0.25 / 0.49 | 0.31 / 0.40 |

The divider also divides by 8 with first_edge = 8 at 1.3 × 155.52 MHz (202 MHz) and at 333 MHz at ss_cold, and at 202 and 400 MHz at ss_hot, all at 1.62 V. These hand runs drive clk through a kit clkbuf_4 from a 50 ohm source with 100 ps edges.

## Design notes

- At the fall of fast the divided period stepped by 55 to 280 ps in the loop and restarted the lock count, which took one mismatch sample at ss_cold to 3.46 us (`signoff run signoff/geosyn.toml`, drawn VCO core). Three causes were found in turn. The gate that shorted half of R emptied about 12 fC into the filter as it opened (hand run of the pump and filter at tt); half-size dummies cut that to 0.1 fC. The fast units gave the fast gear an in-phase offset of +5.4 fC a cycle against -0.2 fC in the normal gear; gating them by up and dn behind gear switches brought it to -2.0 fC. The rest was the change of the proportional gain itself: with 4 Ip and R/2 the correction of each cycle is twice that of the normal gear, so any phase error left after 16 cycles turns into a period step. Fast units that see up and dn delayed by 1.6 reset pulses removed the offset but set up a period-2 cycle near the delay (step -134 ps at tt), and were reverted. The fast units now drive vcap through boost, and R is never switched.

- The first pump mirrored every source straight from ibias with W=4 L=1 nfets at 0.3 V of drain voltage. The diode sits at 0.78 V at tt, and the sources gave 16.7 uA instead of 20 uA. Its pfet cascode bias came from a W=1 L=4 diode that needed 1.6 V of gate drive, which put the up source in triode. The fix is the replica chain described above, low-threshold pfets and resistor-set cascode gates.
- With short pfet cascodes (L=0.35) the up current fell 5% from out = 0.5 V to 1.1 V at ss_cold, because the up source had only 0.16 V across it. An L=0.5 cascode and a 76 kohm bias drop bring the mismatch to 1.9% there.
- Large cascodes (L=1) kept the mismatch at 0.7% but their gate capacitance on the inner node delayed the current by 0.4 ns and stretched it into a 1 ns tail, so the in-phase cycle carried 3 fC. The cascodes were made small and the charge kicks were added.
- Even with clean edges, the inner nodes kept drifting by 0.1 to 0.2 V for the whole reference period and gave 3 to 7 fC of tail on the up side. The kicks bring tt to 0.4 fC within the window and 0.8 fC at its ends. The drift depends on the corner, so the slow corners and ff_hot keep 1.2 to 2.6 fC (open).
- With the fast units behind the main switches, the shared switch drop degenerated every source and the fast gear gave 50 uA. The fast units now have their own switches.
- The divider bench stopped with "timestep too small" at a clk edge 480 ns into the run. Breakpoints of the long pulse train fell within femtoseconds of each other. `.option minbreak=1e-14` in the bench avoids it.
- The pump currents read through an ideal source on out rang between time steps under trapezoidal integration. The pump bench uses `method=gear`.
- The park divider was 21 mV low at ss_cold with a W=10 top switch against a W=4 bottom switch. A W=16 top switch brings it within 10 mV.
- The first detector had four delay inverters and a reset delay of 266 ps at tt and 357 ps at ss_hot. Two were removed.
- The up side of the pump leaked about 50 nA between pulses at ff_hot. A DC run with every switch held off shows only 5.4 nA in the main up branch and 3.5 nA in the fast up branch, because two switches in series hold each other off. In a hand transient of one detector and one pump in phase at ff_hot and out = 0.8 V, the fast up branch alone carried 51 nA between pulses. In the slow gear pfw is pulled to vdd at every up pulse, so the plain L=0.15 gear switch held off about 0.45 V for the whole period. All up switches and their copies are now high-threshold pfets. On the `pump` bench at ff_hot the charge went from 2.63 fC to −1.1 to −1.6 fC, negative because the kicks had been balanced against part of the leak.
- The `pump` bench measured the 0.5 V level in the second cycle after en rose, while the inner nodes were still near their DC off levels, and measured every other level 31 ns after out stepped. At tt on the original pump, repeating the first group once moved the 0.5 V charge from −0.77 fC to 0.43 fC and its turn-on skew from 128 ps to 89 ps. At ss_cold the 1.1 V level read −0.43 fC while 0.5 to 1.0 V read 1.4 to 2.1 fC, and with low-threshold up kicks a hand run held at 1.1 V for seven cycles gave 0.74 fC where the bench gave −1.38 fC. Each level now has six cycles and is measured five periods after its step. On the same pump at ff_hot the charge went from 1.61 fC to 1.18 fC, with skew and mismatch unchanged. The bench figures in the notes below were taken before this fix.
- Switching the cascode gates to the rails between pulses, with pd and nd clamped to the copy branch, removed the tails (0.00 fC after the pulse in a hand run at tt). The cascode gates then had to swing about 1 V through pass devices into vbpc and vbnc, so the current turned on 186 to 206 ps after the switch edges and the pulse at half current shrank from 310 ps to 165 ps. The gate-drain overlap of the cascodes also put the swing onto out. At tt the bench gave 1.71 fC and 44 ps, and with a wider down cascode and W=8 pass devices 1.90 fC and 74 ps, with 3 to 5 fC peak-to-peak within the cycle against 1.3 fC for the kick design. The cascode gates stay fixed.
- A W=8 L=0.35 up cascode with a half-size pd kick, meant to cut the cascode channel charge, raised the mismatch at tt to 1.68% because the up current fell 3.0% over the window, and the up tail stayed (1.77 fC against 1.37 fC in a hand run). The run also had the doubled upb inverter of the next note, and the bench gave 142 ps and 1.23 fC at tt. It was reverted.
- Doubling the upb inverter of the detector and loading dn with a W=6 nfet brought the detector skew at half swing from 35 and 47 ps to 15 and 18 ps at tt. The pump currents did not follow, because the up current edges are set by the kicks on up as much as by upb. The up current then turned on 101 ps after upb, and the bench gave 137 ps and 1.56 fC at tt. It was reverted.
- Low-threshold pfets for the up kicks, whose kick charge depends less on the threshold at ss_cold, brought the charge from 0.6 to 1.0 V at ss_cold down to 0.33 to 0.86 fC on the bench before its settling fix. The pd kick then pushed enough charge through the cascode at turn-on that the up current crossed half 90 to 145 ps before the down current, and the peak-to-peak charge within the cycle rose from 1.6 fC to 2.3 to 2.7 fC in hand runs. The plain kicks were kept.
- Hand transients below are `ngspice -b` runs of one detector and the pump under test on the schematics, with the kit's model files for the corner as the bench includes them.
- The fall of fast added about 2 fC to vctrl (gear_charge_fc 1.96 fC at tt, 2.71 fC at ss_cold, 2.11 fC at ss_hot, 1.81 fC at ff_cold and 1.05 fC at ff_hot on the pump before the change). A hand transient of one detector and one pump in phase at tt showed the extra charge spread over the cycles after the fall (−0.93, −0.56, −0.24 and −0.13 fC). The edge of the gear switch lifted the unit sources, and the inner nodes of the dead units then drifted into out through their cascodes for microseconds. The gated unit switches and the gear switches at out described above bring the figure to 0.27 to 0.67 fC.
- Holding the unit sources past cut-off (at vbpc and vbnc) in the slow gear gave +0.88 fC at tt, because the gear switch edge lifted the up unit sources before the W=0.42 holding device took them. Moving the gear switch next to vdd, with the node between it and the unit switch held at vbpc, gave −1.6 fC, and the slow-gear in-phase charge at VDD/2 went from −0.43 to −0.67 fC a cycle because the unit switches kept switching. Gating the unit switches alone left the unit nodes floating, and the in-phase charge took microseconds to settle (−1.18, −1.00, −0.92 and −0.88 fC in the cycles after the fall against −0.43 fC). These come from hand transients at tt.
- A transmission gate at out as the gear switch put −1.47 fC on out as it opened, and a pfet on the up side with an nfet on the down side put −0.8 to −1.0 fC at every corner (hand transients at each corner). The W=0.9 nfet on out takes that back.
- One W=12 unit switch in place of the two switches in series raised the fast gear to 80.5 uA at tt and 86.7 uA at ff_cold on the bench. A W=7 unit switch on the up side and a W=3.5 one on the down side bring it within 2% of the earlier current at tt and ff_cold.

### Attempts on skew and charge

Each attempt below was run on the bench at every corner (`signoff sim signoff/geosyn.toml pump --corner C`, schematics, with the fast-gear change above except in the first). None met skew_ps or charge_fc at every corner, and the design keeps the source-switched pump with its sized kicks.

| Attempt | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Current steering | skew_ps | 325 | 472 | 500 | 240 | 232 |
| | charge_fc | 0.41 | 0.46 | 1.61 | 0.62 | 0.51 |
| | mismatch_pct | 1.52 | 3.70 | 4.73 | 1.25 | 1.17 |
| Buffered lines of equal load | skew_ps | 54 | 93 | 453 | 214 | 47 |
| | charge_fc | 1.76 | 0.31 | 1.89 | 1.30 | 3.13 |
| Buffered lines, smaller up kicks | skew_ps | 106 | 134 | 447 | 222 | 238 |
| | charge_fc | 0.31 | 1.30 | 0.65 | 1.00 | 2.37 |
| Down lines loaded like the up lines | skew_ps | 53 | 73 | 218 | 39 | 60 |
| | charge_fc | 0.35 | 1.89 | 0.69 | 0.50 | 1.19 |
| Kept design | skew_ps | 102 | 197 | 277 | 44 | 51 |
| | charge_fc | 0.27 | 1.53 | 0.55 | 0.22 | 1.35 |

- Current steering kept both sources on all the time and steered each current with two transmission gates, to out or to a dump node held at out by two five-transistor followers in parallel (nfet and pfet inputs, so that 0.5 to 1.1 V is covered at 1.62 V). The tails were gone, but every gate at out put its overlap and channel charge on out at each edge, up to about 2 fC a device. The spikes (10 to 80 uA) had the same sign in the up and the down copy, so they moved the half-current crossings apart, and from 0.9 to 1.1 V they crossed half current on their own (a pulse of 4 to 28 ps on the bench). Half-size dummies on out cancel that charge only if the two gate lines of a pair switch within about a picosecond of each other, and the detector's up falls about 15 ps before upb rises. The pfet of each gate also dropped enough at 1.1 V and ss_hot to give 4.7% mismatch, and the followers had a gain of about 30, so dump sat up to 18 mV from out. It was reverted.
- Buffering all four detector lines through equal inverters, with dummy gates bringing dn, upb and dnb to the 55 fF of the up kicks, brought the turn-off skew at tt from 43 to 18 ps. From 0.6 to 1.1 V the up current then turned on 13 to 44 ps before the down current, and the kicks, sized for the old edges, left −1.6 to −1.8 fC at tt and −3.1 fC at ff_hot. Smaller up kicks (W=12 on ps, W=5 on pd) gave −0.19 to −0.31 fC at tt, but the charge then ran from 1.3 fC at ss_cold to −2.4 fC at ff_hot, because the kick charge scales with vdd and the tails do not. With the fast kick edges the up cascode also drew a −20 uA spike from out at turn-on at the fast corners (hand transient at ff_hot and 0.8 V), which crossed half current and broke the edge measure there (a pulse of 1 to 9 ps).
- Loading dn and dnb with extra nfet gates (W=2 L=0.6 and W=4 L=1.2) so that they match upb and up took the turn-off skew to −48 to 12 ps and the worst skew to 218 ps, but the charge rose at four corners, so the lighter lines were kept.

## Open items

- charge_fc is above 0.3 fC at ss_cold (1.53 fC), ss_hot (0.55 fC) and ff_hot (1.35 fC), and met at tt (0.27 fC) and ff_cold (0.22 fC). Each side still carries up to 6 fC of tail that the kicks only balance, and the kick charge scales with vdd while the tails do not. Kicks driven between vdd and a bias line, so that their swing follows the inner-node swing, are the next step.
- skew_ps is above 20 ps at every corner (44 to 277 ps). The turn-on skew at the window ends comes from the out-dependent off levels of nd and pd, and the turn-off skew from the heavier up-side detector lines. Matching the line loads fixes the turn-off skew but moves the charge, so the two must be tuned together.
- The fast gear gives 69 to 81 uA rather than 80 uA.
- The reset delay is 262 to 275 ps at the slow corners, above the 250 ps aimed for.
