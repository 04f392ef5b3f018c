* Replica bias error amplifier

.subckt replica_amp inp inn out ibias vdd vss

* Bias the tails at low overdrive
XMbn bp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from the bias diode
XMbp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
XMbo tb bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMbp
XMtd tb tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide diode, so the tails need little drain voltage at the lowest vcp
XMta s1 tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, vds 0.15 V against vdsat 0.08 V at ss_cold_low_passives and 0.16/0.08 V at ss_cold (vctrl VDD/2 + 0.25 V), 0.64/0.12 V at ff_hot_low_supply, from the operating point of v2i, vco and d2s at code 4
XMtb s2 tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMta, within 5 mV of its operating point

* Compare sense node and vcp
XMinn d1 inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near weak inversion, so gm is several times 2/R and XRdeg sets the gain
XMinp d2 inp s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMinn
XRdeg s1 s2 vss sky130_fd_pr__res_high_po w=1 l=160 $ about 53 kohm, sets the first-stage gain near 2/R at every corner
XMld d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for gain
XMlo d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMld

* Compensate at d2
XCc vdd d2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 fF, dominant pole at d2

* Drive the vcn diode
XMpo out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 uA into the vcn diode
XMno out out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a cell tail, low impedance on vcn

* Add estimated wire loads
Cwd2 d2 vss 1f
Cwout out vss 2f
Cws1 s1 vss 1f
Cws2 s2 vss 1f
Cwtb tb vss 1f

.ends replica_amp
