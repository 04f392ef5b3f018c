Geosyn whole loop from the supply ramp

.include benches/loop_circuit.spice
.param loop_stop = 5u
.include benches/loop_run.spice

.end
