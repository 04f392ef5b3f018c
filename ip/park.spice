* Park divider onto vcap

.subckt park park parkb vcap vdd vss

* divide vdd while park is high
XMtop top parkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 100 ohm, matched to the bottom switch
XRtop top half vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm
XRbot half bottom vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm
XMbot bottom park vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 ohm, matched to the top switch

* connect the divider to vcap
XMgn half park vcap vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the Thevenin resistance under 4 kohm at mid rail
XMgp half parkb vcap vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ keeps the Thevenin resistance under 4 kohm at mid rail

* add estimated wire loads
Cwhalf half vss 5f

.ends park
