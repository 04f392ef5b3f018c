Geosyn pump output noise current with up and dn on

* Supply the bias diode
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold up and dn on in the normal gear, out and boost at VDD/2
* Hsense turns the current of Vout into a voltage that .noise can take as its output.
Vout out 0 {vdd/2}
Vboost boost 0 dc {vdd/2} ac 1
Xcp vdd 0 vdd 0 0 vdd 0 out boost ibias vdd 0 cp
Hsense sense 0 Vout 1

.control
set num_threads=1
op
let both_on_current_a = i(vout)
print both_on_current_a
noise v(sense) vboost dec 10 10k 10meg
setplot previous
let density = onoise_spectrum*onoise_spectrum
let count = length(frequency)
echo "noise_points = $&count"
let k = 0
while k < count
  let f = frequency[k]
  let s = density[k]
  echo "noise_hz_$&k = $&f"
  echo "pump_noise_$&k = $&s"
  let k = k + 1
end
.endc

.end
