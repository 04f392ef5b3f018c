Geosyn whole loop to 3.2 us, against the loop model

.include benches/loop_circuit.spice
.param loop_stop = 3.2u
.include benches/loop_run.spice

.end
