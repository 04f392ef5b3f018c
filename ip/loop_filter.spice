* Loop filter

.subckt loop_filter vctrl vcap vss

* split the series resistor
XRa vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=96.5 $ 22.5 kohm
XRb mid vcap vss sky130_fd_pr__res_high_po w=1.41 l=96.5 $ 22.5 kohm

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
