Geosyn phase detector reset overlap in the pump current

.param period=51.44n

* Set defaults for hand runs
* The thresholds are half the steady pump currents, which the caller gives from the DC bench.
.param ip_up=20u
.param ip_down=20u
.csparam up_level={ip_up/2}
.csparam down_level={ip_down/2}

* Power the bench
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive ref and fb from one source through 50 ohm each with 200 ps edges
Vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p {period/2-200p} {period})
Rref clksrc ref 50
Rfb clksrc fb 50
Cwref ref 0 5f
Cwfb fb 0 5f

* Enable the detector through a kit buffer
Ven ensrc 0 pwl(0 0 2n 0 2.2n {vdd})
Xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Split the detector outputs over two pump copies
* Each copy has its other side held off, so the up and down currents are read apart
* and every detector output keeps the load of one pump.
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Voutup outup 0 {vdd/2}
Voutdn outdn 0 {vdd/2}
Vboost boost 0 {vdd/2}
Xcpup up upb 0 vdd 0 vdd 0 outup boost ibias vdd 0 cp
Xcpdn 0 vdd dn dnb 0 vdd 0 outdn boost ibias vdd 0 cp

.save i(voutup) i(voutdn)
.option minbreak=1e-14 method=gear
.tran 5p 116n 0 20p

.control
set num_threads=1
run

* Time both currents at half their steady value on the third edge
* The first edge after en finds the detector and the pump inner nodes off their
* steady switching state, so it gives a short, weak pulse.
let iup = i(voutup)
let idn = -i(voutdn)
let edge = 10e-9 + 2*51.44e-9
let late = edge + 3e-9
meas tran up_on when iup=$&up_level rise=1 from=$&edge to=$&late
meas tran up_off when iup=$&up_level fall=1 from=$&edge to=$&late
meas tran down_on when idn=$&down_level rise=1 from=$&edge to=$&late
meas tran down_off when idn=$&down_level fall=1 from=$&edge to=$&late
meas tran up_charge integ iup from=$&edge to=$&late
meas tran down_charge integ idn from=$&edge to=$&late
let both_on = up_on
if down_on > up_on
  let both_on = down_on
end
let both_off = up_off
if down_off < up_off
  let both_off = down_off
end
let reset_pulse_s = both_off - both_on
let up_width_s = up_off - up_on
let down_width_s = down_off - down_on
print reset_pulse_s up_width_s down_width_s
.endc

.end
