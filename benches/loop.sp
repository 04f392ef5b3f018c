Geosyn whole loop from the supply ramp

.include benches/loop_circuit.spice

.end
