Geosyn park onto the loop filter from the supply ramp to the first count

.include ip/v2i.spice
.include ip/vco.spice

* Set defaults for hand runs
* The caller gives the first count window from the logic timing deck.
.param count_start=499n
.param count_end=653n
.csparam count_from={count_start}
.csparam count_to={count_end}

* Ramp the supply and bias as in the loop
Vdd vdd 0 pwl(0 0 200n {vdd})
Ibias vdd ibias pwl(0 0 200n 20u)
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold park high through kit cells, as the logic does until closure
Vpark parksrc 0 {vdd}
Xparkbuf parksrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
Xparkinv parksrc 0 0 vdd vdd parkb sky130_fd_sc_hd__inv_2

* Set the first trial code through kit buffers
Vt2 t2src 0 {vdd}
Xb0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* Load the filter as in the top cell, pump idle in the normal gear
Xfilter vctrl vcap 0 loop_filter
Xpark park parkb vcap vdd 0 park
Xcp 0 vdd 0 vdd 0 vdd 0 vctrl vcap ibias vdd 0 cp
Xv2i vctrl vcn vcp ibias vdd 0 v2i
Xvco trim0 trim1 trim2 vcn vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn vcn 0 10f
Cwvcp vcp 0 10f
Cwvctrl vctrl 0 100f

.save v(vctrl) v(vcap) v(vdd)
.tran 100p {count_end} 0 100p

.control
set num_threads=1
run

* Average the error of vctrl over the first count window
let error = v(vctrl) - 0.5*v(vdd)
let capacitor_error = v(vcap) - 0.5*v(vdd)
meas tran park_offset_v avg error from=$&count_from to=$&count_to
meas tran park_vcap_offset_v avg capacitor_error from=$&count_from to=$&count_to
meas tran park_offset_start_v find error at=$&count_from
print park_offset_v park_vcap_offset_v park_offset_start_v
.endc

.end
