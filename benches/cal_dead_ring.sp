Geosyn calibration logic in co-simulation with a ring that never runs
.option num_threads=1

* Set defaults for hand runs
.param vdd=1.8
.param fref=19.44meg
.param rst_time=250n
.param clk_level=0

.include ip/cal_logic.spice

* Ramp the supply
vsupply vdd 0 pwl(0 0 200n {vdd})

* Drive ref and reset through 50 ohm
vref ref_source 0 pulse(0 {vdd} 0 200p 200p {0.5/fref - 200p} {1/fref})
rref ref_source ref 50
vrst rst_source 0 pwl(0 0 {rst_time} 0 {rst_time + 200p} {vdd})
rrst rst_source rst_n 50

* Hold clk still, low unless clk_level says otherwise
vclk clk_source 0 {clk_level}
rclk clk_source clk 50

xcal rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb fast_out cal_done cal_fail vdd 0 cal_logic

* Load the inputs with the routed logic's pins and wiring (flow at typical)
cref ref 0 18f
cclk clk 0 16f
crst_n rst_n 0 3f

* Load the outputs with estimated next stages and wiring
ctrim0 trim0 0 20f
ctrim1 trim1 0 20f
ctrim2 trim2 0 20f
cpark park 0 10f
cparkb parkb 0 10f
cen en 0 5f
cdiv_run div_run 0 5f
cfast fast 0 10f
cfastb fastb 0 10f
cfast_out fast_out 0 5f
ccal_done cal_done 0 20f
ccal_fail cal_fail 0 5f

.save v(rst_n) v(xcal.window) v(cal_done) v(cal_fail) v(park) v(parkb) v(en) v(div_run) v(fast) v(fast_out)
+ v(trim0) v(trim1) v(trim2)
.tran 100p 6u 0 200p

* Time the windows from reset release
.meas tran rst_release when v(rst_n)={vdd/2} rise=1
.meas tran first_open when v(xcal.window)={vdd/2} rise=1
.meas tran last_open when v(xcal.window)={vdd/2} rise=last
.meas tran first_window_ns param={(first_open - rst_release)*1e9}

* Count the windows, each one a retry of the first code
.meas tran windows param={1 + floor((last_open - first_open)*fref/5 + 0.5)}
.meas tran window_period_ns param={(last_open - first_open)/(windows - 1)*1e9}

* Find the extremes of the outputs from reset release to the end
.meas tran cal_done_max_v max v(cal_done) from={rst_time + 1n} to=6u
.meas tran park_min_v min v(park) from={rst_time + 1n} to=6u
.meas tran parkb_max_v max v(parkb) from={rst_time + 1n} to=6u
.meas tran en_max_v max v(en) from={rst_time + 1n} to=6u
.meas tran div_run_max_v max v(div_run) from={rst_time + 1n} to=6u
.meas tran fast_max_v max v(fast) from={rst_time + 1n} to=6u
.meas tran fast_out_max_v max v(fast_out) from={rst_time + 1n} to=6u

* Flag any output that left its parked level, 0 expected
.meas tran cal_done_high param={cal_done_max_v > vdd/2}
.meas tran park_low param={park_min_v < vdd/2}
.meas tran loop_enabled param={(en_max_v > vdd/2) + (div_run_max_v > vdd/2) + (fast_max_v > vdd/2)}

* Flag the failure, expected at the eighth stopped count
.meas tran cal_fail_max_v max v(cal_fail) from={rst_time + 1n} to=6u
.meas tran cal_fail_high param={cal_fail_max_v > vdd/2}
.meas tran cal_fail_rise when v(cal_fail)={vdd/2} rise=1
.meas tran cal_fail_ns param={(cal_fail_rise - rst_release)*1e9}

* Name the count that raised it, each judged 4.5 T after its window opened
.meas tran cal_fail_counts param={floor(((cal_fail_rise - first_open)*fref + 0.5)/5 + 0.5)}
.meas tran cal_fail_end_v find v(cal_fail) at=6u

* Read the code held at the end
.meas tran trim0_v find v(trim0) at=6u
.meas tran trim1_v find v(trim1) at=6u
.meas tran trim2_v find v(trim2) at=6u
.meas tran code param={(trim0_v > vdd/2) + 2*(trim1_v > vdd/2) + 4*(trim2_v > vdd/2)}

.end
