Geosyn trim span and Ko over the codes

.include ip/v2i.spice
.include ip/vco.spice
.include ip/div8.spice

* Ramp the supply and bias
Vdd vdd 0 pwl(0 0 10n {vdd})
Ibias vdd ibias pwl(0 0 10n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Step vctrl through the window
* The levels run low, mid, high on even codes and back down on odd ones, so every step is 0.25 V.
Vctrl vsrc 0 pwl(
+ 0n {vdd/2-0.25} 192n {vdd/2-0.25} 192.2n {vdd/2} 272n {vdd/2} 272.2n {vdd/2+0.25}
+ 352n {vdd/2+0.25} 352.2n {vdd/2+0.25} 432n {vdd/2+0.25} 432.2n {vdd/2} 512n {vdd/2}
+ 512.2n {vdd/2-0.25} 592n {vdd/2-0.25} 592.2n {vdd/2-0.25} 672n {vdd/2-0.25}
+ 672.2n {vdd/2} 752n {vdd/2} 752.2n {vdd/2+0.25} 832n {vdd/2+0.25} 832.2n {vdd/2+0.25}
+ 912n {vdd/2+0.25} 912.2n {vdd/2} 992n {vdd/2} 992.2n {vdd/2-0.25} 1072n {vdd/2-0.25}
+ 1072.2n {vdd/2-0.25} 1152n {vdd/2-0.25} 1152.2n {vdd/2} 1232n {vdd/2}
+ 1232.2n {vdd/2+0.25} 1312n {vdd/2+0.25} 1312.2n {vdd/2+0.25} 1392n {vdd/2+0.25}
+ 1392.2n {vdd/2} 1472n {vdd/2} 1472.2n {vdd/2-0.25} 1552n {vdd/2-0.25}
+ 1552.2n {vdd/2-0.25} 1632n {vdd/2-0.25} 1632.2n {vdd/2} 1712n {vdd/2}
+ 1712.2n {vdd/2+0.25} 1792n {vdd/2+0.25} 1792.2n {vdd/2+0.25} 1872n {vdd/2+0.25}
+ 1872.2n {vdd/2} 1952n {vdd/2} 1952.2n {vdd/2-0.25})
Rctrl vsrc vctrl 1k
Cctrl vctrl 0 0.25p

* Set the code through kit buffers
Vt0 t0src 0 pwl(
+ 0 0 352n 0 352.2n {vdd} 592n {vdd} 592.2n 0 832n 0 832.2n {vdd} 1072n {vdd} 1072.2n 0
+ 1312n 0 1312.2n {vdd} 1552n {vdd} 1552.2n 0 1792n 0 1792.2n {vdd})
Vt1 t1src 0 pwl(
+ 0 0 592n 0 592.2n {vdd} 1072n {vdd} 1072.2n 0 1552n 0 1552.2n {vdd})
Vt2 t2src 0 pwl(
+ 0 0 1072n 0 1072.2n {vdd})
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

* Add estimated wire load
Cwclk clk 0 10f

.save v(clk) v(vdd)
.tran 100p 2072n 0 100p

.control
set num_threads=1
run

* Measure two periods per level
* The count starts at the second edge after td, because an edge that falls on td itself can be taken early and shorten the first period.
let half = 0.5*v(vdd)[length(v(vdd))-1]
let freq = vector(24)
let k = 0
while k < 24
  let td = 157e-9 + k*80e-9
  meas tran ta when v(clk)=$&half rise=2 td=$&td
  meas tran tb when v(clk)=$&half rise=4 td=$&td
  let freq[k] = 2e-6/(tb - ta)
  let k = k + 1
end

* Sort the levels by code
let flow = vector(8)
let fmid = vector(8)
let fhigh = vector(8)
let margin = vector(8)
let c = 0
while c < 8
  let fmid[c] = freq[3*c+1]
  if c - 2*floor(c/2) > 0.5
    let flow[c] = freq[3*c+2]
    let fhigh[c] = freq[3*c]
  else
    let flow[c] = freq[3*c]
    let fhigh[c] = freq[3*c+2]
  end
  let up = 100*(fhigh[c]/155.52 - 1)
  let down = 100*(1 - flow[c]/155.52)
  if up < down
    let margin[c] = up
  else
    let margin[c] = down
  end
  let lo = flow[c]
  let mi = fmid[c]
  let hi = fhigh[c]
  let mg = margin[c]
  echo code $&c: $&lo $&mi $&hi MHz, margin $&mg %
  let c = c + 1
end

* Pick the best code
let best_code = 0
let c = 1
while c < 8
  if margin[c] > margin[best_code]
    let best_code = c
  end
  let c = c + 1
end
let span_margin_pct = margin[best_code]
let ko_low_mhz_v = (fmid[best_code] - flow[best_code])/0.25
let ko_high_mhz_v = (fhigh[best_code] - fmid[best_code])/0.25
print span_margin_pct ko_low_mhz_v ko_high_mhz_v best_code
let f_code0_mhz = fmid[0]
let f_code1_mhz = fmid[1]
let f_code2_mhz = fmid[2]
let f_code3_mhz = fmid[3]
let f_code4_mhz = fmid[4]
let f_code5_mhz = fmid[5]
let f_code6_mhz = fmid[6]
let f_code7_mhz = fmid[7]

* Pick the code as the calibration does
* The nearest frequency at VDD/2 wins and a tie goes to the higher code.
let code = 0
let c = 1
while c < 8
  if abs(fmid[c] - 155.52) <= abs(fmid[code] - 155.52)
    let code = c
  end
  let c = c + 1
end
let code_mhz = fmid[code]
print code code_mhz
print f_code0_mhz f_code1_mhz f_code2_mhz f_code3_mhz f_code4_mhz f_code5_mhz f_code6_mhz f_code7_mhz
.endc

.end
