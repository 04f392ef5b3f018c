* Geosyn clock multiplier top

.subckt geosyn ref ibias rst_n clk_out cal_done cal_fail vdd vss

* bias diode
* L=1 keeps the mirrors in cp and replica_amp matched; sinks the 20 uA pin current at about 0.6 V
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration logic
xcal rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb fast_out cal_done cal_fail vdd vss cal_logic

* phase detector and pump
xpfd ref fb en up upb dn dnb vdd vss pfd
xcp up upb dn dnb fast fastb fast_out vctrl vcap ibias vdd vss cp

* loop filter and park
xfilter vctrl vcap vss loop_filter
xpark park parkb vcap vdd vss park

* control to oscillator
xv2i vctrl vcn vcp ibias vdd vss v2i
xvco trim0 trim1 trim2 vcn vcp outp outn vdd vss vco
xd2s outp outn clk ibias vdd vss d2s

* feedback divider
xdiv clk div_run fb vdd vss div8

* output driver
xout clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4

* estimated wire loads
cw_vctrl vctrl vss 100f
cw_clk clk vss 10f
cw_fb fb vss 5f
cw_ref ref vss 5f
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_vcn vcn vss 10f
cw_vcp vcp vss 10f
cw_trim0 trim0 vss 5f
cw_trim1 trim1 vss 5f
cw_trim2 trim2 vss 5f

.ends geosyn
