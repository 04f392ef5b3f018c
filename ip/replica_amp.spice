* Replica bias error amplifier

.subckt replica_amp inp inn out ibias vdd vss

* Mirror ibias
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, W=4 per 20 uA with the bias diode
XMfix fix ibias vss vss sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ about 11 uA, the fixed share of the sense current

* Compare sense node and vcp
XMinn d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion for slew, inputs sit at 0.8 to 1.7 V
XMinp d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XMinn
XMld d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for gain
XMlo d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMld

* Compensate at d2
XCc vdd d2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 fF, dominant pole at d2

* Drive the vcn diode
XMpo out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ density of XMlo at 30 uA, no systematic offset
XMno out out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a cell tail, low impedance on vcn

* Source the fixed share
* replica_half has no ibias pin, so the ibias-based part of the sense current is sourced from here.
XMfd fix fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1:1 mirror, 0.15 V overdrive so XMfo stays saturated at the smallest swing
XMfo inp fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as XMfd

* Add estimated wire loads
Cwd2 d2 vss 1f
Cwout out vss 2f

.ends replica_amp
