Geosyn whole loop at the worst calibration residual

* load the ring between two codes
* The load puts 155.52 MHz halfway between two codes at VDD/2, so the calibration leaves its
* largest residual. About 0.7 of a trim unit does that at both tt and ss_cold on the drawn core.
.param residual_load = 7f
cforced_a xdut.xvco.a 0 {residual_load}
cforced_ab xdut.xvco.ab 0 {residual_load}
cforced_b xdut.xvco.b 0 {residual_load}
cforced_bb xdut.xvco.bb 0 {residual_load}
cforced_outp xdut.outp 0 {residual_load}
cforced_outn xdut.outn 0 {residual_load}

.include benches/loop_circuit.spice
.param loop_stop = 5u
.include benches/loop_run.spice

.end
