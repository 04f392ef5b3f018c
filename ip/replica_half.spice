* V2I input and half-cell replica

.subckt replica_half vctrl vcn vcp amp vdd vss

* Make a VDD/2 reference
XRh vdd vref vss sky130_fd_pr__res_high_po w=1 l=300 $ about 100 kohm each, 9 uA
XRl vref vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRh

* Compare vctrl with the reference
XMc d1m vctrl v2s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold conducts down to 0.56 V at ss_cold
XRc v2s vss vss sky130_fd_pr__res_high_po w=1 l=300 $ about 100 kohm, linear over the window
XMr d2m vref v2r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMc, balances it at VDD/2
XRr v2r vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRc

* Add a pedestal that follows the sense current
* The pedestal sets how far the control steers the tail of XM3 and XM4. Because it grows with the sense current, the relative tuning stays between 8 and 10 % per 0.25 V at every corner.
XMp1 d1m vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ W/L of 0.15 against 2 for XMs, a small share of the sense current
XMp2 d2m vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XMp1

* Mirror both sides up
XMcd d1m d1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, small for a pole above 100 MHz
XMco d1 d1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMcd
XMrd d2m d2m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMcd
XMro d2 d2m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMcd

* Scale the control by the sense current
XRt tcom vss vss sky130_fd_pr__res_high_po w=1 l=80 $ about 27 kohm, lifts the diodes 0.2 to 0.3 V to leave room for the tail XMg
XMd1 d1 d1 tcom vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for weak inversion, so the pair splits its tail as the diodes split theirs, 16 um2 for matching
XMd2 d2 d2 tcom vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMd1
XM3 o3 d1 gs vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMd1
XM4 amp d2 gs vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMd1
XMg gs vcn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ about half the sense current, sets Ko
XMod o3 o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, low overdrive for the smallest swing
XMo amp o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMod

* Sense the swing
XRs vdd amp vss sky130_fd_pr__res_high_po w=0.5 l=73.5 $ about 50 kohm, narrow to keep its own capacitance small
XMk amp vref v2k vss sky130_fd_pr__nfet_01v8_lvt w=10.15 l=1 ad=2.944 as=2.944 pd=20.88 ps=20.88 $ 2.54 times XMr, its (VDD/2 - Vgs)/R sink is small at ss and large at ff, which offsets the sheet resistance of XRs
XRk v2k vss vss sky130_fd_pr__res_high_po w=1 l=118.2 $ XRr over 2.54, so the sink tracks XMr exactly
XMs amp vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.3 of a cell tail, L=2 for four times the area of a W=2, L=1 device

* Copy one half cell
XMda vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ full cell load, vcp follows its threshold
XMdb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMda, gate at vcp as in the cell
XMi vcp vdd rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cell input device, fully on
XMt rt vcn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cell tail

* Add estimated wire loads
Cwamp amp vss 2f
Cwvref vref vss 1f
Cwd1m d1m vss 1f
Cwd2m d2m vss 1f
Cwd1 d1 vss 1f
Cwd2 d2 vss 1f
Cwgs gs vss 1f
Cwo3 o3 vss 1f

.ends replica_half
