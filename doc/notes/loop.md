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

## Fast gear

With the plan's fast gear (4 Ip into vctrl, half of R shorted) vctrl left the window after closure (down to 0.42 V at ss_cold in the forced run, window 0.56 to 1.06 V), and the fall of fast, which halved the proportional correction while 100 to 800 ps of phase error remained, stepped the divided period by 55 to 280 ps and restarted the lock count. One ss_cold mismatch sample locked in 3.46 us against the 3 us limit (`signoff run signoff/geosyn.toml` on commit 50e7b8f, drawn VCO core).

The fast units now drive vcap through the pump's boost output and R is never switched, so the fast gear raises only the integral gain and every pulse kicks CH with Ip alone. In runs of `signoff sim signoff/geosyn.toml loop` on the drawn core (commit bfb6011), vctrl stayed within 0.70 to 1.05 V after closure at tt, ss_cold, ss_hot and ff_hot and over the four slow-corner samples, and the ss_cold sample that took 3.46 us locks in 2.74 us. The step at the fall of fast is still 59.8 ps at ss_hot, where the phase moves to the normal gear's in-phase offset. The fast gear's damping is half the normal gear's, which a review shows to cost lock margin at the extremes of the tolerances.

The integral fast gear had 26.8 to 38.6 degrees, and the loop model's draws, once their spreads came from the measured samples, locked later than 3 us 2 to 17 times in 1,000 at each corner. The fast gear now adds one 20 uA unit onto vctrl beside three onto vcap, so the proportional gain doubles with the integral one and the damping holds. The model then gives 33 to 42 degrees in the fast gear and no late draw at the five corners (`signoff sim signoff/geosyn.toml model --corner CORNER --samples 0` on commit 13cf38c). A what-if of the model from the same block figures ranked the splits first (300 draws a corner): three units onto vcap alone failed 1 to 5 draws a corner, one onto vctrl with two onto vcap 11 to 14 at the slow corners, and a longer or shorter fast gear (10, 12, 24 or 32 cycles) failed more.

The vctrl unit joins about two reference periods after fast rises, through an RC delay in the pump, because the first compared error after closure reaches half a VCO period plus the residual over one reference period, which the divider cannot resolve. With 2 Ip on CH from closure, a forced run at tt with the divider started at its worst point (first error -3.8 ns) pulled vctrl to 0.584 V against the 0.65 V bottom of the window. With the delay it reaches 0.648 V, and a loop run at ff_hot with a first error of -3.5 ns reaches 0.706 V against 0.74 V, so the first compares with Ip alone still leave the window by up to 60 mV at the worst start. The gear change itself moves the divided period by -3.7 to 10.7 ps at tt, ss_hot, ff_cold and ff_hot and by -41.5 ps at ss_cold, and every run locks in 1.97 to 2.34 us (runs of `signoff sim signoff/geosyn.toml loop` and `loop_forced` on commits 13cf38c to 3fa5d48).
