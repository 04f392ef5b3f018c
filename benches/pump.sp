Geosyn charge pump driven by the phase detector

.param period=51.44n
.param lead=10n
.param start=102.88n
.param group={6*period}
.param gear_on={10n+2*period+25.72n}
.param gear_off={10n+18*period+25.72n}

* power the bench
vdd vdd 0 {vdd}
vmainsupply vmain 0 {vdd}
vhalf half 0 {vdd/2}

* bias each pump through its own copy of the top diode
iibias vmain ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iibiasup vdd ibiasup 20u
XMbiasup ibiasup ibiasup 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iibiasdn vdd ibiasdn 20u
XMbiasdn ibiasdn ibiasdn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iibiasgear vdd ibiasgear 20u
XMbiasgear ibiasgear ibiasgear 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive ref and fb through 50 ohm with 200 ps edges
* Each held out voltage gets six reference cycles: in phase twice, ref leading by 10 ns, fb leading by 10 ns, in phase twice.
* The in-phase figures come from the last cycle, five periods after the out step, because the inner nodes of the pump relax for tens of ns after a step.
vrefsrc refsrc 0 pulse(0 {vdd} 10n 200p 200p 25.52n {period})
rref refsrc ref 50
vfbsrc fbsrc 0 pwl(0 0 1p 0 201p {vdd} 25.72n {vdd} 25.92n 0
+ {period} 0 {period+200p} {vdd} {period+25.72n} {vdd} {period+25.92n} 0
+ {2*period+lead} 0 {2*period+lead+200p} {vdd} {2*period+lead+25.72n} {vdd} {2*period+lead+25.92n} 0
+ {3*period-lead} 0 {3*period-lead+200p} {vdd} {3*period-lead+25.72n} {vdd} {3*period-lead+25.92n} 0
+ {4*period} 0 {4*period+200p} {vdd} {4*period+25.72n} {vdd} {4*period+25.92n} 0
+ {5*period} 0 {5*period+200p} {vdd} {5*period+25.72n} {vdd} {5*period+25.92n} 0
+ {group} 0) r=0 td={start+10n-1p}
rfb fbsrc fb 50
cwref ref 0 5f
cwfb fb 0 5f

* drive en and the gear through kit cells
* fast_out has a buffer of its own, as in the logic's view, and here falls with fast.
venable enablesrc 0 pwl(0 0 {10n+1.5*period} 0 {10n+1.5*period+200p} {vdd})
xenable enablesrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vfast fastsrc 0 pwl(0 0 {start+7*group+10n+0.5*period} 0 {start+7*group+10n+0.5*period+200p} {vdd})
xfast fastsrc 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
xfastb fastsrc 0 0 vdd vdd fastb sky130_fd_sc_hd__inv_2
xfast_out fastsrc 0 0 vdd vdd fast_out sky130_fd_sc_hd__buf_2

* hold out at 0.5 to 1.1 V, then at 0.8 V in the fast gear
* Each step falls 40 ns after the last in-phase pulse of the group before, outside every measured window.
vhold hold 0 pwl(0 0.5
+ {start+1*group-1.44n} 0.5 {start+1*group-0.44n} 0.6
+ {start+2*group-1.44n} 0.6 {start+2*group-0.44n} 0.7
+ {start+3*group-1.44n} 0.7 {start+3*group-0.44n} 0.8
+ {start+4*group-1.44n} 0.8 {start+4*group-0.44n} 0.9
+ {start+5*group-1.44n} 0.9 {start+5*group-0.44n} 1.0
+ {start+6*group-1.44n} 1.0 {start+6*group-0.44n} 1.1
+ {start+7*group-1.44n} 1.1 {start+7*group-0.44n} 0.8)
vout out hold 0
voutup outup hold 0
voutdn outdn hold 0

* place the detector and pump under test
xpfd ref fb en up upb dn dnb vmain 0 pfd
xcp up upb dn dnb fast fastb fast_out out out ibias vmain 0 cp

* split the edges over two pump copies
* A second detector drives one copy per side, each with its other side held off, so every output keeps the load of one pump.
xpfdcopy ref fb en upcopy upbcopy dncopy dnbcopy vdd 0 pfd
xcpup upcopy upbcopy 0 vdd fast fastb fast_out outup outup ibiasup vdd 0 cp
xcpdn 0 vdd dncopy dnbcopy fast fastb fast_out outdn outdn ibiasdn vdd 0 cp

* leave the fast gear at a ref falling edge
* A third detector sees the same edge on both inputs, so its pump runs exactly in phase. fast rises and falls at ref falling edges 16 cycles apart, as in the loop.
vrefgearsrc refgearsrc 0 pulse(0 {vdd} 10n 200p 200p 25.52n {period})
rrefgear refgearsrc refgear 50
rfbgear refgearsrc fbgear 50
xpfdgear refgear fbgear en upgear upbgear dngear dnbgear vdd 0 pfd
vgearsrc gearsrc 0 pwl(0 0 {gear_on} 0 {gear_on+200p} {vdd} {gear_off} {vdd} {gear_off+200p} 0)
xgearfast gearsrc 0 0 vdd vdd gearfast sky130_fd_sc_hd__buf_2
xgearfastb gearsrc 0 0 vdd vdd gearfastb sky130_fd_sc_hd__inv_2
xgearfast_out gearsrc 0 0 vdd vdd gearfast_out sky130_fd_sc_hd__buf_2
voutgear outgear half 0
xcpgear upgear upbgear dngear dnbgear gearfast gearfastb gearfast_out outgear outgear ibiasgear vdd 0 cp

.save v(half) i(vout) i(voutup) i(voutdn) i(voutgear) i(vmainsupply)

.option minbreak=1e-14 method=gear
.tran 10p 2435n 0 50p

.control
set num_threads=1
run
let vdd = 2*v(half)[0]
let period = 51.44e-9
let lead = 10e-9
let group = 6*period
let worst_mismatch = 0
let worst_skew = 0
let worst_charge = 0
let step = 0

* measure each held out voltage
while step lt 8
  let edge = 112.98e-9 + step*group
  let level = 0.5 + 0.1*step

  * up and down currents while one side leads
  let up_from = edge + 2*period + 3e-9
  let up_to = edge + 2*period + lead - 1e-9
  let down_from = edge + 3*period - lead + 3e-9
  let down_to = edge + 3*period - 1e-9
  meas tran up_current avg i(vout) from=$&up_from to=$&up_to
  meas tran down_current avg i(vout) from=$&down_from to=$&down_to
  let down_current = -down_current
  let mismatch = abs(up_current - down_current)/(up_current + down_current)*200

  if step lt 7
    * net charge over a whole in-phase cycle
    let cycle_from = edge + 4.75*period
    let cycle_to = edge + 5.75*period
    meas tran cycle_charge integ i(vout) from=$&cycle_from to=$&cycle_to
    let signed_charge = cycle_charge*1e15
    let charge = abs(signed_charge)

    * current edges of the single-sided copies in the same cycle
    meas tran copy_up avg i(voutup) from=$&up_from to=$&up_to
    meas tran copy_down avg i(voutdn) from=$&down_from to=$&down_to
    let up_half = copy_up/2
    let down_half = copy_down/2
    let edge_from = edge + 5*period - 1e-9
    let edge_to = edge + 5*period + 2e-9
    meas tran up_on when i(voutup)=$&up_half rise=1 from=$&edge_from to=$&edge_to
    meas tran up_off when i(voutup)=$&up_half fall=1 from=$&edge_from to=$&edge_to
    meas tran down_on when i(voutdn)=$&down_half fall=1 from=$&edge_from to=$&edge_to
    meas tran down_off when i(voutdn)=$&down_half rise=1 from=$&edge_from to=$&edge_to
    let skew_on = (up_on - down_on)*1e12
    let skew_off = (up_off - down_off)*1e12
    let pulse = (up_off - up_on)*1e12

    echo "out $&level V: up $&up_current A, down $&down_current A, mismatch $&mismatch %, charge $&signed_charge fC, skew on $&skew_on ps, off $&skew_off ps, pulse $&pulse ps"
    if mismatch gt worst_mismatch
      let worst_mismatch = mismatch
    end
    if abs(skew_on) gt worst_skew
      let worst_skew = abs(skew_on)
    end
    if abs(skew_off) gt worst_skew
      let worst_skew = abs(skew_off)
    end
    if charge gt worst_charge
      let worst_charge = charge
    end
  else
    let fast_up_ua = up_current*1e6
    let fast_down_ua = down_current*1e6
    let fast_mismatch_pct = mismatch
    echo "fast gear at 0.8 V: up $&up_current A, down $&down_current A"
  end
  let step = step + 1
end

* measure detector, pump and bias power in phase
let power_from = 112.98e-9 + 3*group + 4.75*period
let power_to = power_from + period
meas tran supply_current avg i(vmainsupply) from=$&power_from to=$&power_to
let power_uw = -supply_current*vdd*1e6

* measure the charge of the gear change
* Four cycles from just before the fall of fast, less the four in-phase cycles after them, leave the charge that the change adds.
let gear_from = 10e-9 + 18*period + 25.72e-9 - 5e-9
let gear_to = gear_from + 4*period
let settled_to = gear_to + 4*period
meas tran gear_cycles integ i(voutgear) from=$&gear_from to=$&gear_to
meas tran settled_cycles integ i(voutgear) from=$&gear_to to=$&settled_to
let gear_signed_fc = (gear_cycles - settled_cycles)*1e15
let gear_charge_fc = abs(gear_signed_fc)
echo "gear change at VDD/2: $&gear_signed_fc fC, settled in-phase charge $&settled_cycles C over four cycles"

echo "mismatch_pct = $&worst_mismatch"
echo "skew_ps = $&worst_skew"
echo "charge_fc = $&worst_charge"
echo "fast_up_ua = $&fast_up_ua"
echo "fast_down_ua = $&fast_down_ua"
echo "fast_mismatch_pct = $&fast_mismatch_pct"
echo "power_uw = $&power_uw"
echo "gear_charge_fc = $&gear_charge_fc"
.endc

.end
