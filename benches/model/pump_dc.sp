Geosyn pump currents over the vctrl window and control node leakage at VDD/2

.include ip/v2i.spice
.include ip/vco.spice

* Set defaults for hand runs
.param bit0=0
.param bit1=0
.param bit2=1

* Supply the bias diode
* Every ibias pin drives gates alone, so one diode biases every copy as in the top cell.
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold up on in the normal gear
Voutup outup 0 {vdd/2}
Vboostup boostup 0 {vdd/2}
Xup vdd 0 0 vdd 0 vdd 0 outup boostup ibias vdd 0 cp

* Hold dn on in the normal gear
Voutdn outdn 0 {vdd/2}
Vboostdn boostdn 0 {vdd/2}
Xdn 0 vdd vdd 0 0 vdd 0 outdn boostdn ibias vdd 0 cp

* Hold up on in the fast gear
Voutfastup outfastup 0 {vdd/2}
Vboostfastup boostfastup 0 {vdd/2}
Xfastup vdd 0 0 vdd vdd 0 vdd outfastup boostfastup ibias vdd 0 cp

* Hold dn on in the fast gear
Voutfastdn outfastdn 0 {vdd/2}
Vboostfastdn boostfastdn 0 {vdd/2}
Xfastdn 0 vdd vdd 0 vdd 0 vdd outfastdn boostfastdn ibias vdd 0 cp

* Hold up and dn on at both ends of the vctrl window
Voutuplow outuplow 0 {vdd/2-0.25}
Voutuphigh outuphigh 0 {vdd/2+0.25}
Voutdnlow outdnlow 0 {vdd/2-0.25}
Voutdnhigh outdnhigh 0 {vdd/2+0.25}
Xuplow vdd 0 0 vdd 0 vdd 0 outuplow boostup ibias vdd 0 cp
Xuphigh vdd 0 0 vdd 0 vdd 0 outuphigh boostup ibias vdd 0 cp
Xdnlow 0 vdd vdd 0 0 vdd 0 outdnlow boostdn ibias vdd 0 cp
Xdnhigh 0 vdd vdd 0 0 vdd 0 outdnhigh boostdn ibias vdd 0 cp

* Hold the control network at VDD/2 with the pump idle and park off
Vvctrl vctrl 0 {vdd/2}
Vvcap vcap 0 {vdd/2}
Xidle 0 vdd 0 vdd 0 vdd 0 vctrl vcap ibias vdd 0 cp
Xfilter vctrl vcap 0 loop_filter
Xpark 0 vdd vcap vdd 0 park
Xv2i vctrl vcn vcp ibias vdd 0 v2i
Vt0 t0src 0 {bit0*vdd}
Vt1 t1src 0 {bit1*vdd}
Vt2 t2src 0 {bit2*vdd}
Xb0 t0src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 t1src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xvco trim0 trim1 trim2 vcn vcp outp outn vdd 0 vco

* Load the core with the estimated wire loads of the top cell
Cwoutp outp 0 5f
Cwoutn outn 0 5f
Cwvcn vcn 0 10f
Cwvcp vcp 0 10f

.control
set num_threads=1
op

* Read each current as it enters its held node
let ip_up_a = i(voutup)
let ip_down_a = -i(voutdn)
let ip_up_low_a = i(voutuplow)
let ip_down_low_a = -i(voutdnlow)
let ip_up_high_a = i(voutuphigh)
let ip_down_high_a = -i(voutdnhigh)
let ip_fast_out_up_a = i(voutfastup)
let ip_fast_out_down_a = -i(voutfastdn)
let ip_fast_boost_up_a = i(vboostfastup)
let ip_fast_boost_down_a = -i(vboostfastdn)
let leak_a = i(vvctrl) + i(vvcap)
let leak_vctrl_a = i(vvctrl)
let leak_vcap_a = i(vvcap)
print ip_up_a ip_down_a ip_up_low_a ip_down_low_a ip_up_high_a ip_down_high_a
print ip_fast_out_up_a ip_fast_out_down_a ip_fast_boost_up_a ip_fast_boost_down_a
print leak_a leak_vctrl_a leak_vcap_a
.endc

.end
