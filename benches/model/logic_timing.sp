Geosyn calibration logic timing from reset release to the end of the fast gear

* Set defaults for hand runs
.param fclk=155.52meg
.param fref=19.44meg
.param rst_time=250n

.include ip/cal_logic.spice

* Ramp the supply as in the loop
Vdd vdd 0 pwl(0 0 200n {vdd})

* Drive ref and reset through 50 ohm
Vref refsrc 0 pulse(0 {vdd} 10n 200p 200p {0.5/fref - 200p} {1/fref})
Rref refsrc ref 50
Vrst rstsrc 0 pwl(0 0 {rst_time} 0 {rst_time + 200p} {vdd})
Rrst rstsrc rst_n 50

* Run clk at the chosen code's frequency
* The logic only counts edges, so a clock that ignores trim gives the sequence's timing.
Vclk clksrc 0 pulse(0 {vdd} 3n 100p 100p {0.5/fclk - 100p} {1/fclk})
Rclk clksrc clk 50

Xcal rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb fast_out cal_done cal_fail vdd 0 cal_logic

* Load the outputs as in the top cell
Ctrim0 trim0 0 20f
Ctrim1 trim1 0 20f
Ctrim2 trim2 0 20f
Cpark park 0 10f
Cparkb parkb 0 10f
Cen en 0 5f
Cdiv_run div_run 0 5f
Cfast fast 0 10f
Cfastb fastb 0 10f
Cfast_out fast_out 0 5f
Ccal_done cal_done 0 20f
Ccal_fail cal_fail 0 5f

.save v(rst_n) v(xcal.window) v(cal_done) v(en) v(fast) v(fast_out) v(vdd)
.tran 100p 3u 0 200p

.control
set num_threads=1
run

* Time the first count and closure from reset release
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran rst_release when v(rst_n)=$&half rise=1
meas tran count_open when v(xcal.window)=$&half rise=1
meas tran count_close when v(xcal.window)=$&half fall=1
meas tran closure when v(cal_done)=$&half rise=1

* Time en, the fast unit onto vctrl and the end of the fast gear from closure
meas tran en_rise when v(en)=$&half rise=1
meas tran fast_out_rise when v(fast_out)=$&half rise=1 td=$&closure
meas tran fast_fall when v(fast)=$&half fall=1 td=$&closure
let closure_s = closure - rst_release
let enable_delay_s = en_rise - closure
let fast_out_delay_s = fast_out_rise - closure
let gear_end_s = fast_fall - closure
let count_start_s = count_open
let count_end_s = count_close
print closure_s enable_delay_s fast_out_delay_s gear_end_s count_start_s count_end_s
.endc

.end
