* Ring delay cell

.subckt vco_cell inp inn outp outn vcn vcp vdd vss

* Set the tail current
XMtail tail vcn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 60 uA at 0.15 V overdrive, L=1 to match the replica tails

* Steer the current
XMinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold leaves the tail 0.3 V at 1.62 V, -40 C
XMinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMinp

* Load symmetrically
XMdn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 6 uA/um keeps the swing 0.34 to 0.74 V over corners
XMbn outn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to the diode half
XMdp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMdn
XMbp outp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMbn

* Add node capacitance
XCn outn vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ about 83 fF, puts code 3 near 155.52 MHz at tt
XCp outp vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ same as XCn

.ends vco_cell
