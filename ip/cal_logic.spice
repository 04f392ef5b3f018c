* Calibration logic, co-simulated

.subckt cal_logic rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb fast_out cal_done cal_fail vdd vss

* Load the inputs as the routed logic does
* The bridges load nothing, so the routed logic's input nets stand here, from its timing report (about 0.02 pF each on ref and clk, clkbuf_16 inputs and wire).
Cload_rst_n rst_n vss 5f
Cload_ref ref vss 20f
Cload_clk clk vss 15f

* Bridge the inputs at mid-supply
ainputs [%vd(rst_n vss) %vd(ref vss) %vd(clk vss)] [rst_n_d ref_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Run geosyn_cal through its cal_logic wrapper
* signoff replaces $ROOT when a deck includes this file. A hand run needs a link
* named $ROOT to the project root in its working folder.
acore [rst_n_d ref_d clk_d] [trim2_d trim1_d trim0_d park_d en_d div_run_d fast_d fast_out_d cal_done_d cal_fail_d window_d] core
.model core d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=50p

* Bridge the outputs
aoutputs [trim2_d trim1_d trim0_d park_d en_d div_run_d fast_d fast_out_d cal_done_d cal_fail_d window_d]
+ [%vd(trim2_a vss) %vd(trim1_a vss) %vd(trim0_a vss) %vd(park_a vss) %vd(en_a vss)
+ %vd(div_run_a vss) %vd(fast_a vss) %vd(fast_out_a vss) %vd(cal_done_a vss) %vd(cal_fail_a vss)
+ %vd(window vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Drive the pins from the supply
xtrim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xpark park_a vss vss vdd vdd park sky130_fd_sc_hd__buf_2
xparkb park_a vss vss vdd vdd parkb sky130_fd_sc_hd__inv_2
xen en_a vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xdiv_run div_run_a vss vss vdd vdd div_run sky130_fd_sc_hd__buf_2
xfast fast_a vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xfastb fast_a vss vss vdd vdd fastb sky130_fd_sc_hd__inv_2
xfast_out fast_out_a vss vss vdd vdd fast_out sky130_fd_sc_hd__buf_2
xcal_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xcal_fail cal_fail_a vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2

.ends cal_logic
