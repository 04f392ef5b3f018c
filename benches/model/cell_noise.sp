Geosyn delay cell output noise current at its balanced operating point

.include ip/v2i.spice
.include ip/vco.spice
.include ip/vco_cell.spice

* Set defaults for hand runs
.param bit0=0
.param bit1=0
.param bit2=1

* Supply the bias diode
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the code through kit buffers
Vt0 t0src 0 {bit0*vdd}
Vt1 t1src 0 {bit1*vdd}
Vt2 t2src 0 {bit2*vdd}
Xb0 t0src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 t1src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* Bias the cells from the V2I at VDD/2, loaded by the oscillator
Vctrl vctrl 0 dc {vdd/2} ac 1
Xv2i vctrl vcn vcp ibias vdd 0 v2i
Xvco trim0 trim1 trim2 vcn vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn vcn 0 10f
Cwvcp vcp 0 10f

* Find the common-mode level of a cell whose inputs equal its outputs
* Each input is tied to the output it drives, which settles at the balance point without latching.
Xbalance refp refn refn refp vcn vcp vdd 0 vco_cell

* Hold a second cell at that level and read its output current
* Hsense turns the current of Voutp into a voltage that .noise can take as its output.
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Voutp cellp 0 {vdd/2}
Voutn celln 0 {vdd/2}
Vtail cellvss 0 0
Xcell inp inn cellp celln vcn vcp vdd cellvss vco_cell
Hsense sense 0 Voutp 1

.control
set num_threads=1
op
let level = v(refp)
alter vinp dc = $&level
alter vinn dc = $&level
alter voutp dc = $&level
alter voutn dc = $&level
op
let common_mode_v = v(refp)
let tail_current_a = i(vtail)
let held_current_a = i(voutp)
print common_mode_v tail_current_a held_current_a
noise v(sense) vctrl dec 10 10k 10meg
setplot previous
let density = onoise_spectrum*onoise_spectrum
let count = length(frequency)
echo "noise_points = $&count"
let k = 0
while k < count
  let f = frequency[k]
  let s = density[k]
  echo "noise_hz_$&k = $&f"
  echo "cell_noise_$&k = $&s"
  let k = k + 1
end
.endc

.end
