Geosyn VCO frequency of every trim code at VDD/2

.include ip/v2i.spice
.include ip/vco.spice
.include ip/div8.spice

.param first=150n
.param slot=40n

* Ramp the supply and bias
Vdd vdd 0 pwl(0 0 5n {vdd})
Ibias vdd ibias pwl(0 0 5n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold vctrl at VDD/2
Vctrl vsrc 0 {vdd/2}
Rctrl vsrc vctrl 1k
Cctrl vctrl 0 0.25p

* Step the code from 0 to 7 through kit buffers
* Code 0 holds until first, which covers the start of the ring, and every later code holds for one slot.
Vt0 t0src 0 pwl(0 0
+ {first} 0 {first+200p} {vdd} {first+1*slot} {vdd} {first+1*slot+200p} 0
+ {first+2*slot} 0 {first+2*slot+200p} {vdd} {first+3*slot} {vdd} {first+3*slot+200p} 0
+ {first+4*slot} 0 {first+4*slot+200p} {vdd} {first+5*slot} {vdd} {first+5*slot+200p} 0
+ {first+6*slot} 0 {first+6*slot+200p} {vdd})
Vt1 t1src 0 pwl(0 0
+ {first+1*slot} 0 {first+1*slot+200p} {vdd} {first+3*slot} {vdd} {first+3*slot+200p} 0
+ {first+5*slot} 0 {first+5*slot+200p} {vdd})
Vt2 t2src 0 pwl(0 0 {first+3*slot} 0 {first+3*slot+200p} {vdd})
Xb0 t0src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 t1src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* Place the oscillator
Xv2i vctrl vcn vcp ibias vdd 0 v2i
Xvco trim0 trim1 trim2 vcn vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn vcn 0 10f
Cwvcp vcp 0 10f
Xd2s outp outn clk ibias vdd 0 d2s

* Load clk as in the top cell
Xdiv clk vdd fb vdd 0 div8
Xout clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
Xload clk_out 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_4
Cload clk_out 0 50f
Cwclk clk 0 10f

.save v(clk) v(outp) v(vdd)
.tran 50p 430n 0 50p

.control
set num_threads=1
run

* Measure two periods of each code after a 6 ns settle
* The V2I takes up to 120 ns (ss_hot) from the supply ramp to bring the frequency
* within 0.05 % of its final value, so code 0 is counted from 126 ns. The count
* starts at the second edge after td, so an edge on td itself is never taken.
let supply_v = v(vdd)[length(v(vdd))-1]
print supply_v
let half = 0.5*supply_v
let k = 0
while k < 8
  if k = 0
    let td = 126e-9
    let stop = 150e-9
  else
    let td = 150e-9 + (k - 1)*40e-9 + 6e-9
    let stop = 150e-9 + k*40e-9
  end
  meas tran start_$&k when v(clk)=$&half rise=2 td=$&td
  meas tran end_$&k when v(clk)=$&half rise=4 td=$&td
  meas tran top_$&k max v(outp) from=$&td to=$&stop
  meas tran bottom_$&k min v(outp) from=$&td to=$&stop
  if end_$&k > stop
    echo "error: code $&k measured past its slot"
  end
  let freq = 2/(end_$&k - start_$&k)
  let swing = top_$&k - bottom_$&k
  echo "code_hz_$&k = $&freq"
  echo "swing_v_$&k = $&swing"
  let k = k + 1
end
.endc

.end
