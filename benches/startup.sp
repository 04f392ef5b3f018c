Geosyn oscillator start-up from the supply ramp

.include ip/v2i.spice
.include ip/vco.spice
.include ip/div8.spice

* Ramp the supply from 0 V
Vdd vdd 0 pwl(0 0 200n {vdd})
Ibias vdd ibias pwl(0 0 200n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Divide vdd for vctrl as the park does
XRtop vdd vctrl 0 sky130_fd_pr__res_high_po w=1 l=15 $ about 5 kohm
XRbot vctrl 0 0 sky130_fd_pr__res_high_po w=1 l=15 $ about 5 kohm
Cctrl vctrl 0 0.25p

* Hold the reset code 3'b100
Xb0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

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

* Add estimated wire load
Cwclk clk 0 10f

.save v(clk) v(vdd)
.tran 100p 700n 0 100p

.control
set num_threads=1
run

* Find the rising edges of clk
linearize v(clk) v(vdd)
let half = 0.5*v(vdd)[length(v(vdd))-1]
let x = v(clk)
let t = time
let n = length(t)
let edges = vector(400)
let count = 0
let i = 1
while i < n
  if x[i-1] < half
    if x[i] >= half
      let edges[count] = t[i-1] + (t[i] - t[i-1])*(half - x[i-1])/(x[i] - x[i-1])
      let count = count + 1
    end
  end
  let i = i + 1
end
echo clk edges found: $&count

* Average the last ten periods
let last = count - 1
let vco_final_mhz = 10e-6/(edges[last] - edges[last-10])
let limit = 0.9*vco_final_mhz

* Find where it stays above 90 %
let k = last - 1
while k > 0
  let fk = 1e-6/(edges[k] - edges[k-1])
  if fk < limit
    break
  end
  let k = k - 1
end
let tstart = edges[k]

* Count from the end of the ramp
* If the clock was already fast, the first edge after the ramp is taken.
let j = 0
while edges[j] < 200e-9
  let j = j + 1
end
if tstart < edges[j]
  let tstart = edges[j]
end
let vco_start_ns = (tstart - 200e-9)*1e9
print vco_start_ns vco_final_mhz
.endc

.end
