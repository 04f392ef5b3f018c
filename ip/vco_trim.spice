* Trim capacitor bank

.subckt vco_trim node trim0 trim1 trim2 vss

* Switch one unit on trim0
XC0 node b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit of about 9 fF, minimum MIM side, moves about +-20 % with the MIM corner through its edge term, code 0 to 1 steps 7.6 % at ss_cold (MIM high)
XMs0 b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 40 ps with its unit at 1.62 V

* Switch two units on trim1
XC1a node b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XC1b node b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XMs1 b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its units

* Switch four units on trim2
XC2a node b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XC2b node b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XC2c node b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XC2d node b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XMs2 b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its units

.ends vco_trim
