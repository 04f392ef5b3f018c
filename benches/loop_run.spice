* Geosyn whole loop run

.save v(ref) v(xdut.fb) v(clk_out) v(rst_n) v(cal_done) v(xdut.en) v(xdut.fast) v(xdut.vctrl)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) i(vdd)

* Solve with KLU, about 12% faster here than the default sparse solver with the
* same edges to a few ps. The loop decks run no .noise, which KLU breaks.
.option klu

.tran 40p {loop_stop} 0 40p

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(xdut.fb) v(clk_out) v(rst_n) v(cal_done) v(xdut.en) v(xdut.fast) v(xdut.vctrl) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) i(vdd)
.endc
