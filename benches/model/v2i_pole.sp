Geosyn V2I response to vctrl over the window

.include ip/v2i.spice
.include ip/vco.spice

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

* Drive vctrl into the V2I loaded by the oscillator
Vctrl vctrl 0 dc {vdd/2} ac 1
Xv2i vctrl vcn vcp ibias vdd 0 v2i
Xvco trim0 trim1 trim2 vcn vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn vcn 0 10f
Cwvcp vcp 0 10f

.save v(vcn) v(vdd)
.ac dec 40 1k 10g

.control
set num_threads=1

* Find the pole at both ends and the middle of the window
foreach k 0 1 2
  op
  let level = v(vdd)/2 + ($k - 1)*0.25
  alter vctrl dc = $&level
  run
  let response = db(v(vcn))
  let edge = response[0] - 3
  meas ac pole_$k when response=$&edge fall=1
  setplot const
end
.endc

.end
