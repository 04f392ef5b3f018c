* Replica bias error amplifier

.subckt replica_amp inp inn out ibias vdd vss

* Mirror ibias
XMta s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, low enough that the 1/1 loads leave the pair in saturation at ss_cold, long for matching
XMtb s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMta
XMfix fix ibias vss vss sky130_fd_pr__nfet_01v8 w=4.79 l=2 ad=1.389 as=1.389 pd=10.16 ps=10.16 $ about 16 uA, the fixed share of the sense current

* Compare sense node and vcp
XMinn d1 inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near weak inversion, so gm is several times 2/R and XRdeg sets the gain
XMinp d2 inp s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMinn
XRdeg s1 s2 vss sky130_fd_pr__res_high_po w=1 l=160 $ about 53 kohm, sets the first-stage gain near 2/R at every corner
XMld d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for gain
XMlo d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMld

* Compensate at d2
XCc vdd d2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 fF, dominant pole at d2

* Drive the vcn diode
XMpo out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ density of XMlo at 30 uA, no systematic offset
XMno out out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a cell tail, low impedance on vcn

* Source the fixed share
* replica_half has no ibias pin, so the ibias-based part of the sense current is sourced from here.
XMfd fix fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 mirror, 0.15 V overdrive so XMfo stays saturated at the smallest swing
XMfo inp fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XMfd

* Add estimated wire loads
Cwd2 d2 vss 1f
Cwout out vss 2f
Cws1 s1 vss 1f
Cws2 s2 vss 1f

.ends replica_amp
