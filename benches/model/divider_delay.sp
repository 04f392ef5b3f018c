Geosyn divider delay from the counting clk rise to fb

.include ip/div8.spice

* Power the bench
Vdd vdd 0 {vdd}

* Bias d2s as the top cell does
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive d2s from a differential source at 155.52 MHz, 0.6 V below vdd at its low peak
Vinp inpsrc 0 sin({vdd-0.3} 0.3 155.52meg 0 0 0)
Vinn innsrc 0 sin({vdd-0.3} 0.3 155.52meg 0 0 180)
Rinp inpsrc inp 50
Rinn innsrc inn 50
Xd2s inp inn clk ibias vdd 0 d2s

* Raise run through a kit buffer a quarter period after the inputs cross downwards
Vrun runsrc 0 pwl(0 0 19.21n 0 19.31n {vdd})
Xrunbuf runsrc 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* Place the divider and load clk and fb as in the top cell
Xdiv clk run fb vdd 0 div8
Xout clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
Xload clk_out 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_4
Cload clk_out 0 50f
Xpfd 0 fb 0 up upb dn dnb vdd 0 pfd
Cwclk clk 0 10f
Cwfb fb 0 5f

.save v(clk) v(run) v(fb) v(vdd)
.option minbreak=1e-14
.tran 10p 76n 0 10p

.control
set num_threads=1
run

* Time the 8th clk rise after run to the first fb rise
let half = 0.5*v(vdd)[0]
meas tran run_rise when v(run)=$&half rise=1
meas tran count_rise when v(clk)=$&half rise=8 td=$&run_rise
meas tran fb_rise when v(fb)=$&half rise=1 td=$&run_rise
meas tran next_rise when v(clk)=$&half rise=9 td=$&run_rise
if fb_rise > next_rise
  echo "error: fb rose after the 9th clk rise"
end
let divider_delay_s = fb_rise - count_rise
print divider_delay_s
.endc

.end
