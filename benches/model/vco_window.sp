Geosyn VCO frequency of one trim code at both ends of the vctrl window

.include ip/v2i.spice
.include ip/vco.spice
.include ip/div8.spice

* Set defaults for hand runs
.param bit0=0
.param bit1=0
.param bit2=1

* Ramp the supply and bias
Vdd vdd 0 pwl(0 0 5n {vdd})
Ibias vdd ibias pwl(0 0 5n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the code through kit buffers
Vt0 t0src 0 {bit0*vdd}
Vt1 t1src 0 {bit1*vdd}
Vt2 t2src 0 {bit2*vdd}
Xb0 t0src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 t1src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* Run one oscillator at each end of the window
* Two copies in one run avoid a step of vctrl, whose settling through the V2I pole would need a longer run.
Vlow lowsrc 0 {vdd/2-0.25}
Rlow lowsrc vlow 1k
Clow vlow 0 0.25p
Xv2ilow vlow vcnlow vcplow ibias vdd 0 v2i
Xvcolow trim0 trim1 trim2 vcnlow vcplow outplow outnlow vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutplow outplow 0 5f
Cwoutnlow outnlow 0 5f
Cwvcnlow vcnlow 0 10f
Cwvcplow vcplow 0 10f

Xd2slow outplow outnlow clklow ibias vdd 0 d2s
Xdivlow clklow vdd fblow vdd 0 div8
Xoutlow clklow 0 0 vdd vdd clk_outlow sky130_fd_sc_hd__clkbuf_4
Xloadlow clk_outlow 0 0 vdd vdd load_outlow sky130_fd_sc_hd__clkbuf_4
Cloadlow clk_outlow 0 50f
Cwclklow clklow 0 10f

Vhigh highsrc 0 {vdd/2+0.25}
Rhigh highsrc vhigh 1k
Chigh vhigh 0 0.25p
Xv2ihigh vhigh vcnhigh vcphigh ibias vdd 0 v2i
Xvcohigh trim0 trim1 trim2 vcnhigh vcphigh outphigh outnhigh vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutphigh outphigh 0 5f
Cwoutnhigh outnhigh 0 5f
Cwvcnhigh vcnhigh 0 10f
Cwvcphigh vcphigh 0 10f

Xd2shigh outphigh outnhigh clkhigh ibias vdd 0 d2s
Xdivhigh clkhigh vdd fbhigh vdd 0 div8
Xouthigh clkhigh 0 0 vdd vdd clk_outhigh sky130_fd_sc_hd__clkbuf_4
Xloadhigh clk_outhigh 0 0 vdd vdd load_outhigh sky130_fd_sc_hd__clkbuf_4
Cloadhigh clk_outhigh 0 50f
Cwclkhigh clkhigh 0 10f

.save v(clklow) v(clkhigh) v(vdd)
.tran 50p 170n 0 50p

.control
set num_threads=1
run

* Measure three periods once the V2I has settled
* The V2I takes up to 120 ns (ss_hot) from the supply ramp to bring the frequency within 0.05 % of its final value.
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran low_start when v(clklow)=$&half rise=2 td=130n
meas tran low_end when v(clklow)=$&half rise=5 td=130n
meas tran high_start when v(clkhigh)=$&half rise=2 td=130n
meas tran high_end when v(clkhigh)=$&half rise=5 td=130n
let window_low_hz = 3/(low_end - low_start)
let window_high_hz = 3/(high_end - high_start)
print window_low_hz window_high_hz
.endc

.end
