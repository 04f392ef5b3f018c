Geosyn band against the supply

.include ip/v2i.spice
.include ip/vco.spice
.include ip/div8.spice

.param scan=1
.param code=0
.param step=0.05

* Ramp the supply, then move it
* The code scan holds the corner's supply. The second run starts at 1.62 V, moves to 1.98 V at 190 ns and then to the corner's supply less and plus the step.
Vdd vdd 0 pwl(0 0 10n {scan > 0.5 ? vdd : 1.62} 190n {scan > 0.5 ? vdd : 1.62} 192n {scan > 0.5 ? vdd : 1.98}
+ 300n {scan > 0.5 ? vdd : 1.98} 302n {scan > 0.5 ? vdd : vdd-step} 380n {scan > 0.5 ? vdd : vdd-step}
+ 382n {scan > 0.5 ? vdd : vdd+step})
Ibias vdd ibias pwl(0 0 10n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold vctrl at VDD/2, fixed after 300 ns
Bctrl vsrc 0 V = time < 300n ? v(vdd)/2 : {vdd/2}
Rctrl vsrc vctrl 1k
Cctrl vctrl 0 0.25p

* Set the code through kit buffers
* The scan steps through the codes every 80 ns from 110 ns, code 0 running from the start.
Bt0 t0src 0 V = {vdd}*({scan} > 0.5 ? floor(max(time-110n,0)/80n) - 2*floor(max(time-110n,0)/160n) : {code - 2*floor(code/2)})
Bt1 t1src 0 V = {vdd}*({scan} > 0.5 ? floor(max(time-110n,0)/160n) - 2*floor(max(time-110n,0)/320n) : {floor(code/2) - 2*floor(code/4)})
Bt2 t2src 0 V = {vdd}*({scan} > 0.5 ? floor(max(time-110n,0)/320n) : {floor(code/4)})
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
.tran 100p 790n 0 100p

.control
set num_threads=1
run

* Measure every code at the corner's supply
* Each count runs over four periods from the second rising edge, 35 ns after the code changes.
let half = 0.5*v(vdd)[length(v(vdd))-1]
let fmid = vector(8)
let c = 0
while c < 8
  let td = 145e-9 + c*80e-9
  meas tran ta when v(clk)=$&half rise=2 td=$&td
  meas tran tb when v(clk)=$&half rise=6 td=$&td
  let fmid[c] = 4e-6/(tb - ta)
  let fc = fmid[c]
  echo code $&c: $&fc MHz
  let c = c + 1
end

* Pick the code as the calibration does
let pick = 0
let c = 1
while c < 8
  if abs(fmid[c] - 155.52) <= abs(fmid[pick] - 155.52)
    let pick = c
  end
  let c = c + 1
end
set pick = "$&pick"
echo chosen code $pick

* Move the supply at the chosen code
alterparam scan=0
alterparam code=$pick
reset
tran 100p 460n 0 100p
let levels = vector(4)
let starts = vector(4)
let starts[0] = 145e-9
let starts[1] = 255e-9
let starts[2] = 335e-9
let starts[3] = 415e-9
let k = 0
while k < 4
  let td = starts[k]
  meas tran vk find v(vdd) at=$&td
  let halfk = vk/2
  meas tran ta when v(clk)=$&halfk rise=2 td=$&td
  meas tran tb when v(clk)=$&halfk rise=6 td=$&td
  let levels[k] = 4e-6/(tb - ta)
  let k = k + 1
end
let pushing_code = $pick
let f_low_supply_mhz = levels[0]
let f_high_supply_mhz = levels[1]
let f_minus_mhz = levels[2]
let f_plus_mhz = levels[3]
let supply_shift_pct = 100*(f_high_supply_mhz/f_low_supply_mhz - 1)
let pushing_mhz_v = (f_plus_mhz - f_minus_mhz)/(2*0.05)
print pushing_code f_low_supply_mhz f_high_supply_mhz f_minus_mhz f_plus_mhz
print supply_shift_pct pushing_mhz_v
.endc

.end
