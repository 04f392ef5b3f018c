* V2I input and half-cell replica

.subckt replica_half vctrl vcn vcp amp vdd vss

* Make a VDD/2 reference
XRh vdd vref vss sky130_fd_pr__res_high_po w=1 l=300 $ about 100 kohm each, 9 uA
XRl vref vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRh

* Compare vctrl with the reference
XMc v2d vctrl v2s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold conducts down to 0.56 V at ss_cold
XRc v2s vss vss sky130_fd_pr__res_high_po w=1 l=300 $ sets Ko, about 100 kohm
XMr amp vref v2r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMc, cancels its current at VDD/2
XRr v2r vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRc
XMcd v2d v2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror, low overdrive keeps XMco saturated at the smallest swing
XMco amp v2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMcd

* Sense the swing
XRs vdd amp vss sky130_fd_pr__res_high_po w=0.5 l=80 $ about 54 kohm, narrow to keep its own capacitance small
XRd amp vss vss sky130_fd_pr__res_high_po w=0.5 l=271 $ about 183 kohm, sinks (VDD - swing)/R, small at ss (low VDD, high R) and large at ff, which offsets the sheet resistance of XRs
XMs amp vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter cell tail

* Copy one half cell
XMda vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ full cell load, vcp follows its threshold
XMdb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMda, gate at vcp as in the cell
XMi vcp vdd rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cell input device, fully on
XMt rt vcn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cell tail

* Add estimated wire loads
Cwamp amp vss 2f
Cwvref vref vss 1f

.ends replica_half
