Geosyn feedback divider from run

.include ip/div8.spice

* power the bench
vdd vdd 0 {vdd}
vdiv vdivider 0 {vdd}
vhalf half 0 {vdd/2}

* bias d2s as the top cell does
ibias vdd ibias 20u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive d2s from a differential source at 155.52 MHz, 0.6 V below vdd at its low peak
vinp inpsrc 0 sin({vdd-0.3} 0.3 155.52meg 0 0 0)
vinn innsrc 0 sin({vdd-0.3} 0.3 155.52meg 0 0 180)
rinp inpsrc inp 50
rinn innsrc inn 50
xd2s inp inn clk ibias vdd 0 d2s

* raise run through a kit buffer a quarter period after the inputs cross downwards
* clk is low there at every corner as long as d2s takes less than 1.6 ns.
vrun runsrc 0 pwl(0 0 70.65n 0 70.75n {vdd} 325.7n {vdd} 325.8n 0 397.0n 0 397.1n {vdd})
xrunbuf runsrc 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* place the divider under test
xdut clk run fb vdivider 0 div8

* load clk and fb as in the loop
xload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cload clk_out 0 50f
xpfd ref fb en up upb dn dnb vdd 0 pfd
vref ref 0 0
ven en 0 0
cclk clk 0 10f
cfb fb 0 5f

.save v(clk) v(run) v(fb) v(half) i(vdiv)

.option minbreak=1e-14
.tran 10p 700n 0 10p

.control
set num_threads=1
run
let level = v(half)[0]
let vdd = 2*level

* count clk rises from each run rise to the next fb rise
meas tran run_rise_1 when v(run)=$&level rise=1
meas tran run_rise_2 when v(run)=$&level rise=2
meas tran fb_rise_1 when v(fb)=$&level rise=1 from=$&run_rise_1
meas tran fb_rise_2 when v(fb)=$&level rise=1 from=$&run_rise_2
let high = v(clk) gt level
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let later = time[1,points-1]
let count_1 = mean(rises * (later gt run_rise_1) * (later le fb_rise_1)) * (points-1)
let count_2 = mean(rises * (later gt run_rise_2) * (later le fb_rise_2)) * (points-1)
echo "first_edge = $&count_1"
echo "first_edge_restart = $&count_2"

* measure the divided period over three cycles
meas tran fb_start when v(fb)=$&level rise=2
meas tran fb_stop when v(fb)=$&level rise=5
meas tran clk_start when v(clk)=$&level rise=20
meas tran clk_stop when v(clk)=$&level rise=44
let period_ns = (fb_stop - fb_start)/3*1e9
let ratio = (fb_stop - fb_start)/3/((clk_stop - clk_start)/24)
echo "period_ns = $&period_ns"
echo "ratio = $&ratio"

* measure the divider power while counting
meas tran divider_current avg i(vdiv) from=$&fb_start to=$&fb_stop
let power_uw = -divider_current*vdd*1e6
echo "power_uw = $&power_uw"
.endc

.end
