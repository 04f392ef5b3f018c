* Geosyn whole loop, shared by the loop benches
.include ip/div8.spice
.include ip/v2i.spice
.include ip/vco.spice
.include ip/cal_logic.spice
.include ip/geosyn.spice

* supplies
vdd vdd 0 pwl(0 0 200n {vdd})
vload vload 0 {vdd}
iibias vdd ibias pwl(0 0 200n 20u)

* reference and reset through 50 ohm
* ref_delay moves the reference against the ring, and so where the divider starts.
.param ref_delay = 0
vrefsrc refsrc 0 pulse(0 {vdd} {10n+ref_delay} 200p 200p {25.72n-200p} 51.44n)
rref refsrc ref 50
vrstsrc rstsrc 0 pwl(0 0 250n 0 250.2n {vdd})
rrst rstsrc rst_n 50

* design under test
xdut ref ibias rst_n clk_out cal_done cal_fail vdd 0 geosyn

* cal_fail load
ccal_fail cal_fail 0 5f

* clk_out load
xload clk_out 0 0 vload vload load_out sky130_fd_sc_hd__clkbuf_4
cload clk_out 0 50f
