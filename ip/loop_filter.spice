* Loop filter with fast-gear switch

.subckt loop_filter vctrl vcap fast fastb vss

* split the series resistor
XRa vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=96.5 $ 22.5 kohm
XRb mid vcap vss sky130_fd_pr__res_high_po w=1.41 l=96.5 $ 22.5 kohm, shorted while fast

* short the vcap half while fast
* The pfet bulk is tied to its own vcap terminal because the block has no vdd.
* Its mid-side junction sees at most the drop across the open half, Ip x 22.5 kohm = 0.45 V.
XMfn mid fast vcap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the low end of the window
XMfp mid fastb vcap vcap sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the top of the window, no body effect

* cancel the gate's channel charge
* When fast falls the gate's channels empty into mid and vcap, about 12 fC net, which moved the
* divided period by 55 ps. Half-size dummies on each side, driven the other way, take that charge back.
XMdn1 mid fastb mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMfn
XMdn2 vcap fastb vcap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMfn
XMdp1 mid fast mid vcap sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of XMfp
XMdp2 vcap fast vcap vcap sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of XMfp

* integrate on 15 pF
XC1 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC2 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC3 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC4 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC5 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC6 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC7 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC8 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit
XC9 vcap vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.67 pF unit

* hold vctrl on 0.25 pF
XCh vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF

* add estimated wire loads
Cwmid mid vss 2f

.ends loop_filter
