Geosyn whole loop from the supply ramp

.include benches/loop_circuit.spice
.include benches/loop_run.spice

.end
