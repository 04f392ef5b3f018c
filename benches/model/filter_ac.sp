Geosyn loop filter admittance at vctrl with its loads

.include ip/v2i.spice
.include ip/vco.spice

* Set defaults for hand runs
.param bit0=0
.param bit1=0
.param bit2=1

* Supply the bias diode
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the code through kit buffers
Vt0 t0src 0 {bit0*vdd}
Vt1 t1src 0 {bit1*vdd}
Vt2 t2src 0 {bit2*vdd}
Xb0 t0src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 t1src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* Drive vctrl
Vctrl vctrl 0 dc {vdd/2} ac 1

* Load the filter as in the top cell
* The pump idles in the normal gear and park is off, as after calibration.
Xfilter vctrl vcap 0 loop_filter
Xcp 0 vdd 0 vdd 0 vdd 0 vctrl vcap ibias vdd 0 cp
Xpark 0 vdd vcap vdd 0 park
Xv2i vctrl vcn vcp ibias vdd 0 v2i
Xvco trim0 trim1 trim2 vcn vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn vcn 0 10f
Cwvcp vcp 0 10f
Cwvctrl vctrl 0 100f

.save i(vctrl)
.ac dec 10 100 100meg

.control
set num_threads=1
run

* Read the admittance into vctrl
let admittance = -i(vctrl)
let conductance = real(admittance)
let susceptance = imag(admittance)
meas ac g_1k find conductance at=1k
meas ac b_1k find susceptance at=1k
meas ac g_100k find conductance at=100k
meas ac b_100k find susceptance at=100k
meas ac g_1meg find conductance at=1meg
meas ac b_1meg find susceptance at=1meg
meas ac g_10meg find conductance at=10meg
meas ac b_10meg find susceptance at=10meg
.endc

.end
