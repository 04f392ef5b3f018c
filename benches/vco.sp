Geosyn duty cycle of clk from the drawn VCO over the codes

.include ip/v2i.spice
.include ip/replica_amp.spice
.include ip/replica_half.spice
.include ip/d2s.spice
.include ip/div8.spice
.include ip/tspc.spice

* Ramp the supply and bias
Vdd vdd 0 pwl(0 0 10n {vdd})
Ibias vdd ibias pwl(0 0 10n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold vctrl at the middle of the window
Vctrl vsrc 0 {vdd/2}
Rctrl vsrc vctrl 1k
Cctrl vctrl 0 0.25p

* Step the code through kit buffers
* Code 0 runs 150 ns for the start-up, every later code 100 ns.
Vt0 t0src 0 pwl(
+ 0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0 350n 0 350.2n {vdd} 450n {vdd} 450.2n 0
+ 550n 0 550.2n {vdd} 650n {vdd} 650.2n 0 750n 0 750.2n {vdd})
Vt1 t1src 0 pwl(
+ 0 0 250n 0 250.2n {vdd} 450n {vdd} 450.2n 0 650n 0 650.2n {vdd})
Vt2 t2src 0 pwl(
+ 0 0 450n 0 450.2n {vdd})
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
Vrun run 0 {vdd}
Xdiv clk run fb vdd 0 div8
Xout clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
Xload clk_out 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_4
Cload clk_out 0 50f
Cwclk clk 0 10f

.save v(clk) v(vdd)
.tran 50p 850n 0 50p

.control
set num_threads=1
run

* Measure three cycles in every code
let half = 0.5*v(vdd)[length(v(vdd))-1]
let duty_min_pct = 100
let duty_max_pct = 0
let duty_pct = 50
let freq = vector(8)
let c = 0
while c < 8
  let t = 75e-9 + c*100e-9

  * Start code 0 at 120 ns, because the V2I is still settling from the ramp at 75 ns at the hot corners
  if c = 0
    let t = 120e-9
  end

  let k = 0
  while k < 3
    meas tran tr when v(clk)=$&half rise=1 td=$&t
    meas tran tf when v(clk)=$&half fall=1 td=$&tr
    meas tran tn when v(clk)=$&half rise=1 td=$&tf
    let d = 100*(tf - tr)/(tn - tr)
    if d < duty_min_pct
      let duty_min_pct = d
    end
    if d > duty_max_pct
      let duty_max_pct = d
    end
    if abs(d - 50) > abs(duty_pct - 50)
      let duty_pct = d
    end
    let t = tn
    let k = k + 1
  end
  let freq[c] = 1e-6/(tn - tr)
  let f = freq[c]
  echo code $&c: $&f MHz
  let c = c + 1
end

* Report the worst cycle and the band
print duty_pct duty_min_pct duty_max_pct
let f_code0_mhz = freq[0]
let f_code3_mhz = freq[3]
let f_code7_mhz = freq[7]
print f_code0_mhz f_code3_mhz f_code7_mhz
.endc

.end
