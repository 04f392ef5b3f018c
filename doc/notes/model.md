# Loop model

`geosyn/model.py` is the phase-domain model of the loop. It reads every gain, pole, delay and noise density from the block benches of `benches/model/` at the corner it models (`geosyn.blocks`, described in the notes on the block figures), so no figure of the circuit is typed in. The bench `model` of `signoff/geosyn.toml` runs the block benches and the model at each corner, and the bench `agreement` compares the model's lock time with the transistor loop at tt.

## Equations

The pump drives vctrl with Ip and, in the fast gear, vcap with the fast units' current Ifast. With CH on vctrl, R between vctrl and vcap and C on vcap, the nodal equations give the control voltage per unit current into each node:

| Quantity | Expression |
|---|---|
| Z11 (into vctrl) | (sC + 1/R) / ((sCH + 1/R)(sC + 1/R) - 1/R²) |
| Z12 (into vcap) | (1/R) / ((sCH + 1/R)(sC + 1/R) - 1/R²) |
| Loop gain G(s) | (Ip Z11 + Ifast Z12) / 2π · 2π Ko / (s (1 + s/ωp)) / N · e^(-sT/2) |
| Second-order check | K = Ip Ko R / (2π N), τ = RC, ωn = (K/τ)^1/2, ζ = 0.5 τ ωn |

Ifast is zero in the normal gear. Ko is taken at each end of the vctrl window of the chosen code, ωp is the V2I's pole, N = 8 and T = 51.44 ns. The phase margin printed as `phase_margin_deg` is the lower of the two Ko ends in the normal gear, the loop as it stays locked. `fast_phase_margin_deg` is the same for the fast gear.

The lock transient is a time-stepped model of the detector, pump, filter, V2I pole and ring in 40 ps steps, with the filter and pole integrated exactly over each step. The detector sets up at each reference edge and down at each divider edge (one divider delay after the ring's phase reaches a multiple of 8), and resets both one reset pulse after the later one, so up and down mismatch, leakage and the sampling are in the transient itself. The sequence follows the logic: closure at a reference edge with vctrl and vcap at VDD/2, the detector enabled half a period later, and the fast gear ending 16.5 periods after closure. Lock is judged by `geosyn.measure.lock_time`, the same code as the transistor loop's.

The ring's phase noise is an estimate from `.noise` of one delay cell at its balanced operating point: L(Δf) = 2/(3η) · S_i/I_tail² · (f0/Δf)², with η = 0.75. This follows from the rms impulse sensitivity of a ring (Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC, 1999) summed over the 2N output nodes of a differential ring, in the 1/f² phase noise of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", IEEE JSSC, 1998). For thermal noise S_i = 4kT I_tail/V_char it reduces to the closed form for differential rings in the first of these papers, which a test checks. The pump's noise density is counted for the reset pulse of each cycle only. R's noise is 4kTR times the ratio that `.noise` of the kit's res_high_po gives (1.000 to 1.002 at every corner, so the poly resistors make noise in ngspice). The VCO noise is shaped by 1/(1+G), the pump's by N·2π/Ip·G/(1+G) and R's through CH to vctrl and Ko/s, then integrated over 12 kHz to 1.3 MHz. ngspice has no periodic noise analysis, so `jitter_ps_rms` is an estimate. The formula takes the cell's noise at each offset through Γ_rms, flicker noise included. For flicker noise the DC part of the impulse sensitivity applies, which is small in a symmetric differential ring, so the estimate is high at low offsets, where the loop suppresses the ring's noise anyway.

The 1,000 draws of `lock_failures` spread the block figures with a fixed seed: the residual uniformly within half the largest code step plus one count (the calibration's worst), Ko by ±10% (the trim bench's mismatch samples span about that), Ip and R by ±5%, and the divider's start anywhere within one VCO period. A draw fails when it has not locked 3 us after reset release, counting the calibration's closure time from the co-simulated logic.

## Figures

From `signoff sim signoff/geosyn.toml model --corner CORNER --samples 0` on the working tree of commit 43ead34 with the code slots of `vco_codes.sp` at 40 ns (VCO extracted, other blocks schematic). The CI run of commit c460691 gives the same figures to the digits shown.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Code, Ko low and high (MHz/V) | 4, 59.7, 57.2 | 3, 54.4, 55.2 | 4, 49.8, 50.0 | 4, 65.0, 60.5 | 3, 64.3, 58.9 |
| R (kohm), C (pF), CH (pF) | 45.0, 15.05, 0.387 | 49.4, 16.89, 0.424 | 52.4, 16.92, 0.426 | 37.6, 13.30, 0.352 | 39.9, 13.31, 0.352 |
| V2I pole (MHz) | 43.9 | 45.3 | 30.9 | 59.3 | 21.8 |
| Phase margin, normal gear (deg) | 59.7 | 60.9 | 60.6 | 57.4 | 56.3 |
| Crossover, normal gear (MHz) | 1.10 | 1.06 | 1.04 | 0.97 | 1.11 |
| Phase margin, fast gear (deg) | 34.2 | 38.6 | 38.6 | 27.4 | 26.8 |
| Jitter, 12 kHz to 1.3 MHz (ps rms) | 33.7 | 30.3 | 31.6 | 39.9 | 59.6 |
| Lock failures in 1,000 draws | 1 | 1 | 1 | 0 | 0 |
| Worst residual drawn (%) | 5.7 | 6.5 | 6.3 | 5.2 | 5.0 |

The ring dominates the jitter (33.5 of 33.7 ps at tt). The pump adds 2.8 to 3.9 ps and R 1.4 to 1.8 ps. The ring's tail current at ff_hot is 35.8 uA against 60.8 to 88.3 uA elsewhere, which puts its jitter nearest the 64 ps of the stretch row.

The agreement bench at tt (`signoff sim signoff/geosyn.toml agreement --corner tt --samples 0`, same tree) ran the transistor loop to 3.2 us: residual 1.74%, first compared error 0.74 ns, lock 1.286 us after closure, against 1.235 us from the model started from the same residual and first edge. The error is 4.0%, about one reference period, which is the grain of the lock test.

## Fast gear

The fast gear adds only integral gain, so its margin is 27 to 39 degrees where the plan's fast gear had 48. The failed draws show the cost: at ss_hot the one failure has a residual of +6.2%, Ko 10% low and Ip 5% low, overshoots to a phase error of +1.15 ns and then holds a period error of about 55 ps for several cycles, so it locks at 3.25 us. The transistor loop meets the lock rows at every corner and sample.

A what-if of the same model (a copy run by hand from the tt, ss_hot, ff_cold and ff_hot block figures, not a bench) with one fast unit on vctrl beside three on vcap raises the fast gear's margin to 35 to 40 degrees and gives no failure at those corners, with a worst lock of 2.43 to 2.73 us. It is not built, because a proportional gain that changes at the fall of fast is what stepped the divided period before the integral gear (loop notes, Fast gear), and the model does not model that step. The case stays in the pending list as `fast_gear_damping`.

## Planted fault

`tests/faults/filter_resistor_half.patch` draws both halves of the loop resistor at half their length, so R is 22.5 kohm. It is a `[[fault]]` that must fail `spec:phase_margin`. In the CI run of commit c460691 the patched copy gives 37.9 to 50.6 degrees, below 50 at four of the five corners (worst ff_cold), and the fault is caught. By hand on a patched copy, `signoff sim signoff/geosyn.toml model --corner tt` gave 45.4 degrees and 846 lock failures in the 1,000 draws.

## Failures met

- At ss_cold the eight codes of `vco_codes.sp` were stepped every 34 ns, and code 6 (133 MHz) needed more than the slot for its two counted periods after the settle, so the deck stopped with "code 6 measured past its slot". The slots are now 40 ns.
