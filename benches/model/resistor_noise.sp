Geosyn noise of the loop filter series resistor

* Hold vcap at VDD/2 and leave vctrl open
* The source shorts the integrating capacitor, so the resistor alone drives vctrl
* through the shunt capacitance. Referred to Vcap, the noise at vctrl is the
* resistor's own voltage noise, whatever that shunt is.
Vcap vcap 0 dc {vdd/2} ac 1
Xfilter vctrl vcap 0 loop_filter

.control
set num_threads=1
op
noise v(vctrl) vcap dec 10 10k 1meg
setplot previous

* Read the point at 100 kHz
let k = 0
while abs(frequency[k]/100e3 - 1) > 1e-6
  let k = k + 1
end
let resistor_noise_hz = real(frequency[k])
let resistor_noise_v2_hz = inoise_spectrum[k]*inoise_spectrum[k]
let vctrl_noise_v2_hz = onoise_spectrum[k]*onoise_spectrum[k]
print resistor_noise_hz resistor_noise_v2_hz vctrl_noise_v2_hz
.endc

.end
