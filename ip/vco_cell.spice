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
XMcn vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 69 fF of gate cap, inverted over the swing, oxide moves 3.7 % over corners where MIM moves 11.5 %, sized so that the drawn core picks code 3 or 4 at every corner
XMcp vss outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XMcn

.ends vco_cell
