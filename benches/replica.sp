Geosyn replica loop stability

.include ip/v2i.spice
.include ip/vco.spice

* Supply the bias diode
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Break the loop at the amplifier output
* The 1 GH inductor closes the loop for the operating point and opens it for the AC run,
* and the 1 F capacitor injects the test signal into the replica side.
Vctrl vctrl 0 {vdd/2}
Xamp sense vcp aout ibias vdd 0 replica_amp
Xhalf vctrl vcnh vcp sense ibias vdd 0 replica_half
Lbreak aout vcnh 1e9
Cbreak inject vcnh 1
Vinject inject 0 dc 0 ac 1

* Load both sides of the break
* The oscillator tails and a second replica_half load the amplifier output as the closed loop does.
Xdummy vctrl aout vcpd sensed ibias vdd 0 replica_half
Xvco 0 vdd 0 aout vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn aout 0 10f
Cwvcp vcp 0 10f

* Close a second copy for the vctrl response
Vctrlc vctrlc 0 dc {vdd/2} ac 1
Xv2i vctrlc vcnc vcpc ibias vdd 0 v2i
Xvcoc 0 vdd 0 vcnc vcpc outpc outnc vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutpc outpc 0 5f
Cwoutnc outnc 0 5f
Cwvcnc vcnc 0 10f
Cwvcpc vcpc 0 10f

.save v(aout) v(vcnh) v(vcnc) v(vdd)
.ac dec 40 1k 10g

.control
set num_threads=1
foreach k 0 1 2
  op
  let level = v(vdd)/2 + ($k - 1)*0.25
  alter vctrl dc = $&level
  alter vctrlc dc = $&level
  set lv = "$&level"

  * Inject into the broken loop alone
  * Two AC sources in one run add at every node, also through the shared bias, so each transfer gets its own run.
  alter @vinject[acmag] = 1
  alter @vctrlc[acmag] = 0
  run

  * Measure the loop gain
  let loop = -v(aout)/v(vcnh)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fu when mag=0 fall=1
  meas ac phu find phase when mag=0 fall=1
  let pm = 180 + phu
  let ugf = fu/1e6
  set pm$k = "$&pm"
  set ugf$k = "$&ugf"
  set pmnow = "$&pm"
  set ugfnow = "$&ugf"

  * Drive the closed copy alone
  alter @vinject[acmag] = 0
  alter @vctrlc[acmag] = 1
  run

  * Measure the vctrl pole
  let resp = db(v(vcnc))
  let ref = resp[0] - 3
  meas ac fp when resp=$&ref fall=1
  let pole = fp/1e6
  echo vctrl $lv V: phase margin $pmnow deg at $ugfnow MHz, vctrl pole $&pole MHz
  set pole$k = "$&pole"
end

* Keep the worst level
setplot const
let pms = vector(3)
let ugfs = vector(3)
let poles = vector(3)
let pms[0] = $pm0
let pms[1] = $pm1
let pms[2] = $pm2
let ugfs[0] = $ugf0
let ugfs[1] = $ugf1
let ugfs[2] = $ugf2
let poles[0] = $pole0
let poles[1] = $pole1
let poles[2] = $pole2
let phase_margin_deg = vecmin(pms)
let ugf_mhz = vecmin(ugfs)
let v2i_pole_mhz = vecmin(poles)
print phase_margin_deg ugf_mhz v2i_pole_mhz
.endc

.end
