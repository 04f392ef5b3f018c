Geosyn tuning curves of the eight codes

.include ip/v2i.spice
.include ip/vco.spice
.include ip/div8.spice

* Supply the ring and its bias
Vdd vdd 0 pwl(0 0 10n {vdd})
Ibias vdd ibias pwl(0 0 10n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Step vctrl over nine levels for each code
* Each level lasts 40 ns, from VDD/2 - 0.5 V to VDD/2 + 0.5 V, and the code steps every nine levels.
* The sweep starts 80 ns after time zero, so that the ring has started and the V2I settled.
Bstep vsrc 0 V = {vdd/2 - 0.5} + 0.125*floor(max(time-80n,0)/40n - 9*floor(max(time-80n,0)/360n))
Rctrl vsrc vctrl 1k
Cctrl vctrl 0 0.25p

* Set the code through kit buffers
Bt0 t0src 0 V = {vdd}*(floor(max(time-80n,0)/360n) - 2*floor(max(time-80n,0)/720n))
Bt1 t1src 0 V = {vdd}*(floor(max(time-80n,0)/720n) - 2*floor(max(time-80n,0)/1440n))
Bt2 t2src 0 V = {vdd}*floor(max(time-80n,0)/1440n)
Xb0 t0src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 t1src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* Place the oscillator
Xv2i vctrl vcn vcp ibias vdd 0 v2i
Xvco trim0 trim1 trim2 vcn vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn vcn 0 10f
Cwvcp vcp 0 10f
Xd2s outp outn clk ibias vdd 0 d2s

* Load clk as in the top cell
Vrun run 0 {vdd}
Xdiv clk run fb vdd 0 div8
Xout clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
Xload clk_out 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_4
Cload clk_out 0 50f
Cwclk clk 0 10f

.save v(clk) v(vctrl)
.tran 100p 2960n 0 100p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tuning.txt v(clk) v(vctrl)
.endc

.end
