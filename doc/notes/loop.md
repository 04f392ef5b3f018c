# Whole loop

The `loop` testbench runs the whole `geosyn` cell for 5 us from the supply ramp, with the calibration logic co-simulated, and `geosyn.post` measures it from the saved waveforms. This note keeps the failures met while the loop was first closed, each with its cause and fix. Every figure is from the schematic (no extracted layout yet), from `signoff sim signoff/geosyn.toml loop --corner CORNER --samples 0`.

## Run time at a TMAX of 20 ps

The first run at tt took 11 minutes of one thread, against a budget of 12. The VCO period is 6.4 ns, so 20 ps gave 320 points a period, far more than the edges need. With TMAX = 40 ps the same run took 6 minutes 52 seconds, and the figures moved by less than their run-to-run spread (static phase error 29.7 to 28.3 ps, ripple 2.05 to 2.06 mV, duty cycle 50.61 to 50.61%). The lock time moved from 2.13 to 2.69 us, because the VCO phase at closure differs between the two runs (first error -1.3 and +1.1 ns), and the hand-over at the end of the fast gear then decides whether the 10 locked cycles are counted before or after it. The bench keeps TMAX = 40 ps.

## No lock at ss_cold with the first VCO band

The first loop run at ss_cold chose code 0 and never locked (frequency error 2,675 ppm, vctrl at 1.21 V, above the 1.06 V top of the window). The VCO band of the first cut was too slow at ss_cold, 1.62 V, so even code 0 could not reach 155.52 MHz within the window. The VCO was resized so that code 0 gives 155.2 MHz at VDD/2 at ss_cold (see the VCO notes), and the loop then locked at ss_cold in 2.02 us.

## Fast gear at a large first error

At ff_hot the first compared edge came 7.0 ns early (code 7, and the divider released up to one VCO period after closure). The fast gear's 80 uA for 7 ns on CH pulls vctrl down to 0.16 V, far below the 0.74 V bottom of the window at 1.98 V, where the pump's down source leaves saturation. The loop still locked, in 2.59 us, but the linear lock estimate does not hold there. The fast gear that came later keeps vctrl in range, see the hand-over section below.

## Lock counted after the gear change

At tt the phase error is below 1 ns from the first compared edge on, so the lock time is set by the 0.1% period test (51 ps a cycle). When fast falls, 16.5 reference periods after closure, the divided period jumps by about 55 ps for one cycle, so a run of 10 locked cycles that has begun in the fast gear is broken and starts again. The lock time then lands at about closure + 0.85 us + 10 cycles. This is within the 3 us limit at every corner run so far, and the gear change's charge is the first place to look when lock time must come down.

## Hand-over and kick of the fast gear

The loop bench prints the figures of the hand-over beside the rows: the code left by the calibration (`code`), the frequency residual of that code at VDD/2 (`residual_pct`, from the clk period in the reference period after closure, before the first compare), the first compared error (`first_error_ns`), the range of vctrl after closure (`vctrl_low_v`, `vctrl_high_v`), the slowest clk period after closure (`clk_low_mhz`), the feedback periods after closure that hold other than 8 clk rises (`divider_miscounts`) and the change of the divided period at the fall of fast (`gear_step_ps`, the largest change of the next two periods against the last one before). `benches/loop_forced.sp` runs the same circuit with 7 fF from every ring node to ground, which puts 155.52 MHz about halfway between two codes at tt and ss_cold on the drawn core, so the calibration leaves a residual of 2 to 3%.

With the plan's fast gear (4 Ip into vctrl, half of R shorted) each first-compare pulse of a few ns put 80 uA on CH, and vctrl left the window after closure (down to 0.42 V at ss_cold in the forced run, window 0.56 to 1.06 V). The fall of fast halved the proportional correction while a phase error of 100 to 800 ps remained, so the divided period stepped by 55 to 280 ps and the lock count restarted. One ss_cold mismatch sample locked in 3.46 us against the 3 us limit (`signoff run signoff/geosyn.toml` on commit 50e7b8f, drawn VCO core).

The fast units now drive vcap through the pump's boost output and R is never switched. The fast gear raises only the integral gain, each pulse kicks CH with Ip alone, and the proportional correction is the same in both gears. In runs of `signoff sim signoff/geosyn.toml loop` on the drawn core (commit bfb6011), vctrl stayed within 0.70 to 1.05 V after closure at tt, ss_cold, ss_hot and ff_hot and over the four slow-corner samples, and the ss_cold sample that took 3.46 us locks in 2.74 us. The step at the fall of fast is still 59.8 ps at ss_hot, where the phase moves to the normal gear's in-phase offset, and the fast gear's damping is half the normal gear's, which a review shows to cost lock margin at the extremes of the tolerances.
