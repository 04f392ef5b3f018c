* Divide-by-8 of TSPC stages

.subckt div8 clk run out vdd vss

* reset while run is low
xreset run vss vss vdd vdd rst sky130_fd_sc_hd__inv_2

* ripple through three toggles
* Every stage resets to q high, so the chain counts down from 7 and out first rises on the 8th clk rise.
x1 clk qb1 q1 qb1 rst vdd vss tspc
x2 q1 qb2 q2 qb2 rst vdd vss tspc
x3 q2 qb3 out qb3 rst vdd vss tspc

* add estimated wire loads
Crst rst vss 2f
Cq1 q1 vss 1f
Cq2 q2 vss 1f

.ends div8
