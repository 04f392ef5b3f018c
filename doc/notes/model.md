# Loop model

`geosyn/model.py` is the phase-domain model of the loop. It reads every gain, pole, delay and noise density from the block benches of `benches/model/` at the corner it models (`geosyn.blocks`, described in the notes on the block figures), so no figure of the circuit is typed in. The bench `model` of `signoff/geosyn.toml` runs the block benches and the model at each corner, and the bench `agreement` compares the model's lock time with the transistor loop at tt.

## Equations

The pump drives vctrl with Iout and vcap with Iboost. In the normal gear Iout is Ip and Iboost is zero. In the fast gear both are the currents that the pump block run reads onto out and onto boost with fast high, so the model follows `ip/cp.spice` however its fast units are split. The fast unit onto out joins at `fast_out_delay_s` after closure, which the co-simulated logic gives (8.5 T), so in the lock transient Iout is Ip until then. The phase margin of the fast gear is taken with the unit joined. With CH on vctrl, R between vctrl and vcap and C on vcap, the nodal equations give the control voltage per unit current into each node:

| Quantity | Expression |
|---|---|
| Z11 (into vctrl) | (sC + 1/R) / ((sCH + 1/R)(sC + 1/R) - 1/R²) |
| Z12 (into vcap) | (1/R) / ((sCH + 1/R)(sC + 1/R) - 1/R²) |
| Loop gain G(s) | (Iout Z11 + Iboost Z12) / 2π · 2π Ko / (s (1 + s/ωp)) / N · e^(-sT/2) |
| Second-order check | K = Ip Ko R / (2π N), τ = RC, ωn = (K/τ)^1/2, ζ = 0.5 τ ωn |

Ko is taken at each end of the vctrl window of the chosen code, ωp is the V2I's pole, N = 8 and T = 51.44 ns. The phase margin printed as `phase_margin_deg` is the lower of the two Ko ends in the normal gear, the loop as it stays locked. `fast_phase_margin_deg` is the same for the fast gear.

The lock transient is a time-stepped model of the detector, pump, filter, V2I pole and ring in 40 ps steps, with the filter and pole integrated exactly over each step. The detector sets up at each reference edge and down at each divider edge (one divider delay after the ring's phase reaches a multiple of 8), and resets both one reset pulse after the later one, so up and down mismatch, leakage and the sampling are in the transient itself. The sequence follows the logic: closure at a reference edge with vctrl and vcap at VDD/2, then en and the fall of fast at the delays after cal_done that the co-simulated logic gives at the corner (25.6 to 25.7 ns and 848.7 ns at the five corners). The model fails when a block figure is missing or not finite, including these two.

Lock is judged by `geosyn.measure.lock_time`, the same function as the transistor loop's and the agreement bench's. A reference cycle is locked when the divided period is within 0.1% of T and the feedback edge is within 1 ns of the reference edge. The lock time is the end of the first 10 cycles of the locked run that lasts to the end of the transient, and there is none when the last cycle is not locked. A reference edge less than half a period before the end of the run is not judged, because its feedback edge may still be to come.

The ring's phase noise is an estimate from `.noise` of one delay cell at its balanced operating point: L(Δf) = 2/(3η) · S_i/I_tail² · (f0/Δf)², with η = 0.75. This follows from the rms impulse sensitivity of a ring (Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC, 1999) summed over the 2N output nodes of a differential ring, in the 1/f² phase noise of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", IEEE JSSC, 1998). For thermal noise S_i = 4kT I_tail/V_char it reduces to the closed form for differential rings in the first of these papers, which a test checks. The pump's noise density is counted for the reset pulse of each cycle only. R's noise is 4kTR times the ratio that `.noise` of the kit's res_high_po gives (1.000 to 1.002 at every corner, so the poly resistors make noise in ngspice). The VCO noise is shaped by 1/(1+G), the pump's by N·2π/Ip·G/(1+G) and R's through CH to vctrl and Ko/s, then integrated over 12 kHz to 1.3 MHz. ngspice has no periodic noise analysis, so `jitter_ps_rms` is an estimate. The formula takes the cell's noise at each offset through Γ_rms, flicker noise included. For flicker noise the DC part of the impulse sensitivity applies, which is small in a symmetric differential ring, so the estimate is high at low offsets, where the loop suppresses the ring's noise anyway.

The 1,000 draws of `lock_failures` spread the block figures with a fixed seed, uniformly within these bounds:

| Figure | Spread | Source |
|---|---|---|
| Residual | ± (half the largest code step + one count) | The calibration's worst, from the eight codes of the block run |
| Park offset | Ko times `park_offset_v`, added to the residual | Block run of the park onto the filter, mean error over the first count |
| Ko | ± 15% | One of the trim bench's mismatch samples reads Ko 14.4% below its corner |
| Ip | ± 5%, up and down together | |
| Up against down | ± `pump_mismatch` | Pump block run, worst of VDD/2 and the window ends |
| R | ± 5% | |
| Divider start | Anywhere in one VCO period | div_run rises on any falling clk edge |

The park offset takes Ko of the window end on its side, scaled by the draw's Ko. The up and down currents of both gears move apart by the drawn mismatch about their block figures. Each draw runs to 4.75 us after reset release, as long as the loop bench, so a lock that slips after 3 us is seen. A draw fails when it is not locked 3 us after reset release, counting the closure time from the co-simulated logic, or when it is not locked at the end of its run.

The resistor noise ratio must lie between 0.8 and 1.25, or the model fails. Outside that range `.noise` has lost or invented the resistor's noise, and the jitter estimate would be wrong.

## Figures

From `signoff sim signoff/geosyn.toml model --corner CORNER --samples 0 --out /work/runs/model/v1_CORNER` on commit d17e53e, two corners at a time (VCO extracted, other blocks schematic).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Code, Ko low and high (MHz/V) | 4, 59.7, 57.2 | 3, 54.4, 55.2 | 4, 49.9, 49.8 | 4, 65.0, 60.6 | 3, 64.3, 58.9 |
| R (kohm), C (pF), CH (pF) | 45.0, 15.05, 0.387 | 49.4, 16.89, 0.424 | 52.4, 16.92, 0.426 | 37.6, 13.30, 0.352 | 39.9, 13.31, 0.352 |
| V2I pole (MHz) | 43.9 | 45.3 | 30.9 | 59.3 | 21.8 |
| Pump mismatch over the window (%) | 1.57 | 1.34 | 1.49 | 1.94 | 1.92 |
| Fast gear onto vctrl, up and down (uA) | 20.63, 20.76 | 19.87, 19.90 | 20.31, 20.38 | 20.95, 21.15 | 21.46, 21.68 |
| Fast gear onto vcap, up and down (uA) | 55.21, 57.20 | 49.86, 54.38 | 53.13, 55.41 | 60.13, 58.72 | 61.45, 60.20 |
| Closure after reset release (us) | 1.252 | 1.252 | 1.252 | 1.252 | 1.252 |
| Park offset (mV), as a residual (%) | -1.2, -0.04 | -21.2, -0.74 | -2.7, -0.09 | -4.5, -0.19 | 2.1, 0.08 |
| Phase margin, normal gear (deg) | 59.7 | 60.9 | 60.6 | 57.4 | 56.3 |
| Crossover, normal gear (MHz) | 1.10 | 1.06 | 1.04 | 0.97 | 1.11 |
| Phase margin, fast gear (deg) | 34.2 | 38.6 | 38.6 | 27.4 | 26.8 |
| Jitter, 12 kHz to 1.3 MHz (ps rms) | 33.7 | 30.3 | 31.6 | 39.9 | 59.6 |
| Lock failures in 1,000 draws | 7 | 3 | 2 | 17 | 8 |
| Worst and median lock (us) | 3.155, 2.692 | 3.361, 2.590 | 3.464, 2.590 | 3.053, 2.744 | 3.001, 2.744 |
| Largest residual drawn, park included (%) | 5.76 | 7.36 | 6.36 | 5.41 | 5.03 |
| Resistor noise ratio | 1.0003 | 1.0001 | 1.0017 | 1.0004 | 1.0004 |

Every draw is locked at the end of its run at every corner (`never_locked` is 0). The ring dominates the jitter (33.5 of 33.7 ps at tt). The pump adds 2.8 to 3.9 ps and R 1.4 to 1.8 ps. The ring's tail current at ff_hot is 35.8 uA against 60.8 to 88.3 uA elsewhere, which puts its jitter nearest the 64 ps of the stretch row.

The agreement bench at tt (`signoff sim signoff/geosyn.toml agreement --corner tt --samples 0 --out /work/runs/model/v1_agreement_tt`, same commit) ran the transistor loop to 3.2 us: residual 1.74%, first compared error 0.74 ns, lock 1.286 us after closure, against 1.235 us from the model started from the same residual and first edge and judged to the same end of run. The error is 4.0%, about one reference period, which is the grain of the lock test.

## Fast gear

The fast gear adds only integral gain, so its margin is 27 to 39 degrees where the plan's fast gear had 48. The failed draws show the cost. Every late draw has Ko 8.5 to 15% below its corner and a residual of 2.1 to 6.5% in magnitude. Its phase error overshoots to 1.0 to 1.3 ns in the fast gear, and after fast falls (2.10 us after reset release) the divided period stays 50 to 90 ps off for ten or more cycles while vcap settles. The 0.1% test (51 ps) then passes one to four reference periods too late, at worst 3.464 us at ss_hot. The model of commit 16bf872, with Ko spread by ±10%, no pump mismatch or park offset, and draws that ended two periods after 3 us, gave one failure at tt, ss_cold and ss_hot and none at ff. The transistor loop meets the lock rows at every corner and sample.

A what-if of the earlier model (a copy run by hand from the tt, ss_hot, ff_cold and ff_hot block figures, not a bench, with Ko spread by ±10%) with one fast unit on vctrl beside three on vcap raises the fast gear's margin to 35 to 40 degrees and gives no failure at those corners, with a worst lock of 2.43 to 2.73 us. It is not built, because a proportional gain that changes at the fall of fast is what stepped the divided period before the integral gear (loop notes, Fast gear), and the model does not model that step. If `ip/cp.spice` moves units onto out, the pump block run reads them and the model takes them without a change. The case stays in the pending list as `fast_gear_damping`.

## Planted fault

`tests/faults/filter_resistor_half.patch` draws both halves of the loop resistor at half their length, so R is 22.5 kohm. It is a `[[fault]]` that must fail `spec:phase_margin`. In the CI run of commit c460691 the patched copy gives 37.9 to 50.6 degrees, below 50 at four of the five corners (worst ff_cold), and the fault is caught. By hand on a patched copy, `signoff sim signoff/geosyn.toml model --corner tt` gave 45.4 degrees and 846 lock failures in the 1,000 draws.

## Failures met

| Failing case | Cause | Fix |
|---|---|---|
| At ss_cold `vco_codes.sp` stopped with "code 6 measured past its slot" | Code 6 (133 MHz) needed more than its 34 ns slot for two periods after the settle | Slots of 40 ns |
| Lock draws later than 3 us at every corner (7, 3, 2, 17 and 8 of 1,000) once Ko spreads by ±15% and the pump mismatch and park offset are drawn | The integral-only fast gear's margin of 27 to 39 degrees with Ko 8.5 to 15% low leaves a period tail of 50 to 90 ps after fast falls | None in the model. The fast gear is in `ip/cp.spice` and stays open as `fast_gear_damping` |
| Park offset of -21.2 mV at ss_cold, -0.74% of frequency | The park settles far slower than 42 ns at ss_cold and is 25 mV low at the first count | None in the model, which counts it. The park is in `ip/park.spice` |
