Geosyn calibration logic in co-simulation
.option num_threads=1

* Set defaults for hand runs
.param vdd=1.8
.param fref=19.44meg
.param rst_time=250n

* Set the clock at code 0, its period step per code and its start
.param fclk=155.52meg
.param fstep=0
.param clk_delay=0

.include ip/cal_logic.spice

* Ramp the supply
vsupply vdd 0 pwl(0 0 200n {vdd})

* Drive ref and reset through 50 ohm
vref ref_source 0 pulse(0 {vdd} 0 200p 200p {0.5/fref - 200p} {1/fref})
rref ref_source ref 50
vrst rst_source 0 pwl(0 0 {rst_time} 0 {rst_time + 200p} {vdd})
rrst rst_source rst_n 50

* Stand in for the VCO with one pulse source per trim code
vclk0 clk0 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5/fclk - 100p} {1/fclk})
vclk1 clk1 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5*(1 + 1*fstep)/fclk - 100p} {(1 + 1*fstep)/fclk})
vclk2 clk2 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5*(1 + 2*fstep)/fclk - 100p} {(1 + 2*fstep)/fclk})
vclk3 clk3 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5*(1 + 3*fstep)/fclk - 100p} {(1 + 3*fstep)/fclk})
vclk4 clk4 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5*(1 + 4*fstep)/fclk - 100p} {(1 + 4*fstep)/fclk})
vclk5 clk5 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5*(1 + 5*fstep)/fclk - 100p} {(1 + 5*fstep)/fclk})
vclk6 clk6 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5*(1 + 6*fstep)/fclk - 100p} {(1 + 6*fstep)/fclk})
vclk7 clk7 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5*(1 + 7*fstep)/fclk - 100p} {(1 + 7*fstep)/fclk})

* Select the source of the present code
bcode code_level 0 v={u(v(trim0) - vdd/2) + 2*u(v(trim1) - vdd/2) + 4*u(v(trim2) - vdd/2)}
bclk clk_source 0 v={v(code_level) < 3.5
+ ? (v(code_level) < 1.5 ? (v(code_level) < 0.5 ? v(clk0) : v(clk1)) : (v(code_level) < 2.5 ? v(clk2) : v(clk3)))
+ : (v(code_level) < 5.5 ? (v(code_level) < 4.5 ? v(clk4) : v(clk5)) : (v(code_level) < 6.5 ? v(clk6) : v(clk7)))}
rclk clk_source clk 50

xcal rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb fast_out cal_done cal_fail vdd 0 cal_logic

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

.save v(rst_n) v(xcal.window) v(cal_done) v(en) v(div_run) v(fast) v(fast_out) v(cal_fail) v(trim0) v(trim1) v(trim2)
.tran 100p 3u 0 200p

* Measure timing from reset release
.meas tran rst_release when v(rst_n)={vdd/2} rise=1
.meas tran first_open when v(xcal.window)={vdd/2} rise=1
.meas tran closure when v(cal_done)={vdd/2} rise=1
.meas tran first_window_ns param={(first_open - rst_release)*1e9}
.meas tran cal_end_us param={(closure - rst_release)*1e6}

* Count from the first window to closure, 5 T a count less half a period,
* because the windows go on after closure
.meas tran counts param={floor((closure - first_open)*fref/5 + 0.5)}

* Measure the hand-over after closure
.meas tran en_rise when v(en)={vdd/2} rise=1
.meas tran div_run_rise when v(div_run)={vdd/2} rise=1
.meas tran fast_fall when v(fast)={vdd/2} fall=1
.meas tran en_delay_ns param={(en_rise - closure)*1e9}
.meas tran div_run_delay_ns param={(div_run_rise - closure)*1e9}
.meas tran fast_ns param={(fast_fall - closure)*1e9}

* Time the fast unit onto vctrl, which joins 8.5 T after closure
.meas tran fast_out_rise when v(fast_out)={vdd/2} rise=1
.meas tran fast_out_fall when v(fast_out)={vdd/2} fall=1
.meas tran fast_out_ns param={(fast_out_rise - closure)*1e9}
.meas tran fast_out_end_ns param={(fast_out_fall - closure)*1e9}

* Check cal_fail from reset release on, 0 expected while the kept code is in the band
.meas tran cal_fail_max_v max v(cal_fail) from={rst_time + 1n} to=3u
.meas tran cal_fail_high param={cal_fail_max_v > vdd/2}

* Read the code once en is up
.meas tran trim0_v find v(trim0) when v(en)={vdd/2} rise=1
.meas tran trim1_v find v(trim1) when v(en)={vdd/2} rise=1
.meas tran trim2_v find v(trim2) when v(en)={vdd/2} rise=1
.meas tran code param={(trim0_v > vdd/2) + 2*(trim1_v > vdd/2) + 4*(trim2_v > vdd/2)}

* Read cal_fail as en rises, so a band failure shows at closure
.meas tran cal_fail_en_v find v(cal_fail) when v(en)={vdd/2} rise=1
.meas tran cal_fail_at_en param={cal_fail_en_v > vdd/2}

* Work out the kept code's sum from its source, since the counters are not
* visible. Outside 44 to 52 cal_fail must rise at closure.
.meas tran kept_sum param={6*fclk/((1 + code*fstep)*fref)}

.end
