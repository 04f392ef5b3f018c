# Whole loop

The `loop` testbench runs the whole `geosyn` cell for 5 us from the supply ramp, with the calibration logic co-simulated, and `geosyn.post` measures it from the saved waveforms. Unless a section names another run, every figure here is from the schematic (no extracted layout yet), from `signoff sim signoff/geosyn.toml loop --corner CORNER --samples 0`.

## Hand-over figures

Beside the rows, the bench prints these figures of the hand-over:

| Figure | Meaning |
|---|---|
| code | Code left by the calibration |
| residual_pct | Frequency residual of that code at VDD/2, from the clk period in the reference period after closure, before the first compare |
| first_error_ns | First compared error |
| vctrl_low_v, vctrl_high_v | Range of vctrl after closure |
| clk_low_mhz | Slowest clk period after closure |
| divider_miscounts | Feedback periods after closure that hold other than 8 clk rises |
| gear_step_ps | Largest change of the next two divided periods at the fall of fast against the last one before |

`benches/loop_forced.sp` runs the same circuit with 7 fF from every ring node to ground, which puts 155.52 MHz about halfway between two codes at tt and ss_cold on the drawn core, so the calibration leaves a residual of 2 to 3%.

## Run time

At a TMAX of 20 ps the first run at tt took 11 minutes of one thread, against a budget of 12. At 40 ps it took 6 minutes 52 seconds, and the static phase error (29.7 to 28.3 ps), ripple (2.05 to 2.06 mV) and duty cycle (50.61 to 50.61%) moved by less than their run-to-run spread. The lock time moved from 2.13 to 2.69 us, because the phase at closure differed (first error -1.3 and +1.1 ns) and with it the side of the gear change on which the 10 locked cycles fell. The bench keeps TMAX = 40 ps.

## Failures met

- The first run at ss_cold chose code 0 and never locked (frequency error 2,675 ppm, vctrl at 1.21 V against the 1.06 V top of the window), because the first VCO band was too slow at ss_cold and 1.62 V. The VCO was resized so that code 0 gives 155.2 MHz at VDD/2 at ss_cold, and the loop then locked there in 2.02 us.
- At ff_hot the first compared edge came 7.0 ns early (code 7, and the divider released up to one VCO period after closure). The plan's fast gear put 80 uA for 7 ns on CH and pulled vctrl to 0.16 V, below the 0.74 V bottom of the window, where the down source leaves saturation. The loop still locked, in 2.59 us, but the linear lock estimate does not hold there.
- At tt the lock time is set by the 0.1% period test (51 ps a cycle). The fall of fast, 16.5 reference periods after closure, moved the divided period by about 55 ps and restarted the count, so the lock landed near closure + 0.85 us + 10 cycles, within 3 us at every corner run.
- The README and the datasheet gave the control ripple as within 8 mV at every sample, from the four loop samples (worst 6.66 mV at ss_cold, CI run of commit 3097c51). A draw at ss_cold other than those run exceeds 8 mV (reported against the documents, not run here), while the five corners and the crossings meet the row. The documents now give the samples' worst as not a bound. The ripple's margin follows the pump's skew and charge, which stay pending.

## Fast gear

With the plan's fast gear (4 Ip into vctrl, half of R shorted) vctrl left the window after closure (down to 0.42 V at ss_cold in the forced run, window 0.56 to 1.06 V), and the fall of fast, which halved the proportional correction while 100 to 800 ps of phase error remained, stepped the divided period by 55 to 280 ps and restarted the lock count. One ss_cold mismatch sample locked in 3.46 us against the 3 us limit (`signoff run signoff/geosyn.toml` on commit 50e7b8f, drawn VCO core).

The fast units now drive vcap through the pump's boost output and R is never switched, so the fast gear raises only the integral gain and every pulse kicks CH with Ip alone. In runs of `signoff sim signoff/geosyn.toml loop` on the drawn core (commit bfb6011), vctrl stayed within 0.70 to 1.05 V after closure at tt, ss_cold, ss_hot and ff_hot and over the four slow-corner samples, and the ss_cold sample that took 3.46 us locks in 2.74 us. The step at the fall of fast is still 59.8 ps at ss_hot, where the phase moves to the normal gear's in-phase offset. The fast gear's damping is half the normal gear's, which a review shows to cost lock margin at the extremes of the tolerances.

The integral fast gear had 26.8 to 38.6 degrees, and the loop model's draws, once their spreads came from the measured samples, locked later than 3 us 2 to 17 times in 1,000 at each corner. The fast gear now adds one 20 uA unit onto vctrl beside three onto vcap, so the proportional gain doubles with the integral one and the damping holds. The model then gives 33 to 42 degrees in the fast gear and no late draw at the five corners (`signoff sim signoff/geosyn.toml model --corner CORNER --samples 0` on commit 13cf38c). A what-if of the model from the same block figures ranked the splits first (300 draws a corner): three units onto vcap alone failed 1 to 5 draws a corner, one onto vctrl with two onto vcap 11 to 14 at the slow corners, and a longer or shorter fast gear (10, 12, 24 or 32 cycles) failed more.

## First compares after closure

The first compared error after closure is set by the ring's phase at closure, which the divider cannot resolve below one VCO period, and by the residual over one reference period. It reaches about ±6 ns. R·CH is about 16 ns, so the charge of a compare lands on CH first, and twice Ip on CH at such an error steps vctrl beyond the window VDD/2 ± 0.25 V. The fast unit onto vctrl therefore joins only after the eighth compare. The logic counts the compares on its output `fast_out`, which rises at the eighth ref fall after en (8.5 T after closure) and falls with fast. Until then the main unit alone drives vctrl and the three boost units drive vcap.

| Run | first_error_ns | residual_pct | vctrl after closure (V) | Window (V) | gear_step_ps | lock_time_us |
|---|---|---|---|---|---|---|
| ff_cold | 3.10 | -0.55 | 0.936 to 1.145 | 0.74 to 1.24 | -19.0 | 2.54 |
| ss_cold | 1.91 | 1.73 | 0.686 to 0.888 | 0.56 to 1.06 | -8.9 | 2.38 |
| ss_cold, samples 1 and 2 | | 2.43 to 3.30 | 0.644 to 0.837 | 0.56 to 1.06 | | 2.28 to 2.38 |
| ff_hot_low_supply | -3.80 | 1.91 | 0.624 to 0.856 | 0.56 to 1.06 | -6.6 | 2.43 |
| loop_forced at tt, ref_delay 6.3 ns | -3.35 | 1.68 | 0.755 to 0.942 | 0.65 to 1.15 | 14.4 | 2.44 |
| loop_forced at ss_cold, ref_delay 4.62 ns | 4.81 | -2.59 | 0.808 to 1.032 | 0.56 to 1.06 | -64.5 | 2.39 |
| loop_forced at ss_hot, ref_delay 7.6 ns | -2.93 | 1.17 | 0.693 to 0.851 | 0.56 to 1.06 | 8.6 | 2.39 |

These runs were made before the V2I's gain cell changed (commit d2dfb9b and its working tree). The runs are `signoff sim signoff/geosyn.toml loop --corner C --samples 2 --out build/runs/j8_C`, `signoff sim signoff/crossings.toml loop --corner ff_hot_low_supply --samples 0 --out build/runs/j8_ffhls` and `signoff sim signoff/geosyn.toml loop_forced --corner C --at ref_delay=D --samples 0 --out build/runs/aim_C`, with the drawn and extracted VCO core and every other block as its schematic.

The forced runs' reference delays were aimed again for this circuit. In the run before, the divider started 2.3 to 3.5 ns after closure, so the first errors lay within 0.7 ns of zero. Each delay now puts the closing ref edge just after a falling clk edge, on the side where the residual makes the error grow, so the divider waits almost a whole VCO period. In those runs, at that start at ss_cold, the divided period stepped by -64.5 ps at the fall of fast, beyond the 0.1% of the lock test, although the loop locked at 2.39 us. With the present V2I and the delays aimed again (2.62, 5.3 and 7.1 ns at ss_cold, tt and ss_hot) the forced runs step by -39.3 to 20.3 ps.

### Attempts on the first kick

1. The fast unit onto vctrl from closure. A forced run at tt with a first error of -3.8 ns took vctrl to 0.584 V against 0.65 V.
2. The unit joined through an RC delay in the pump, about two reference periods after fast rose (60 to 170 ns over the corners). The first compare then ran on Ip alone, but at ff_cold the unit joined before the second compare, whose error was still 2.6 ns, and vctrl reached 1.255 V against 1.24 V (CI run of commit cabde52). One ss_hot sample and ff_hot_low_supply reached 0.545 and 0.526 V.
3. The unit joined at the fourth ref fall after en, counted by the logic. ff_cold reached 1.145 V and ff_hot_low_supply 0.624 V, but in the forced run at ss_cold, with a residual of -2.5%, the error grew from 0.7 to 3.1 ns over the first four compares, and the unit joining at the fifth took vctrl to 1.070 V against 1.06 V. The gear step there was 22.3 ps, and -47.0 ps at ss_cold (runs in `build/runs/j4_*` of the same commands).
4. The unit joins at the eighth ref fall (kept). A time-stepped scratch model of the loop, not kept in the project, at tt values (Ip 20 uA, R 45 kohm, C 15 pF, CH 0.35 pF, Ko 60 MHz/V, residual ±3.5%, every divider start) ranked the join: the worst step of vctrl fell from 0.41 V with four compares to 0.28 V with eight, which equals the step with no fast unit onto vctrl at all, while the lock after closure grew from 1.18 to 1.34 us. Routing the main unit onto boost for the first compare, so that the first kick lands on C, gave no gain in that model, because with the integral path alone the phase error grows for several periods at the residual and meets the unit later at a larger value.

### In CI

In the CI run of commit 3097c51 every corner, forced run and crossing keeps vctrl within its window after closure, and the gear step lies within -36.0 to 20.3 ps (README, hand-over table). One ss_hot mismatch sample misses: its code leaves a residual of -4.1%, the compared error grows from 2.6 to 5.0 ns over the first four compares with Ip alone, and vcap has to climb about 0.13 V at a Ko near 47 MHz/V, so vctrl reaches 1.096 V against 1.06 V before the fast unit joins. That is the fifth attempt's result and stays pending. A residual that large is half a code step, so a finer trim or an integral path that pulls the frequency in faster during the first compares is the next thing to try.
