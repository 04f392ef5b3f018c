# Calibration logic

The calibration logic (`rtl/geosyn_cal.sv`) picks the VCO trim code at power-up. While the park holds the control node at mid-supply, it counts VCO edges over three reference periods for four trial codes, keeps the code whose count is nearest 155.52 MHz, and then hands the loop over to the PFD in the fast gear. It runs on two clocks: ref (19.44 MHz, T = 51.44 ns) and clk, the undivided VCO clock. In simulation it runs inside ngspice through XSPICE d_cosim and a Verilator library (`ip/cal_logic.spice`).

## Ports

| Port | Direction | Reset value | Function |
|---|---|---|---|
| rst_n | input | | Low resets everything asynchronously and restarts calibration |
| ref_clk | input | | Reference clock (`ref` in the SPICE view, since `ref` is a SystemVerilog keyword) |
| clk | input | | VCO clock |
| trim[2:0] | output | 3'b100 | Trim code. A higher code lowers the frequency |
| park | output | 1 | Holds the control node at mid-supply until closure |
| en | output | 0 | Enables the PFD |
| div_run | output | 0 | Releases the feedback divider |
| fast | output | 0 | Fast gear of the pump and loop filter |
| cal_done | output | 0 | High once the loop is closed |
| window | output | 0 | Count window, for probing only |

## Sequence

The release of rst_n is taken on ref through a two-flop synchroniser, which takes 1 to 2 T. The sequence then waits three whole ref cycles, so that the first window opens between 4.5 T and 5.5 T after rst_n rises. Two cycles would let it open 3.5 T after rst_n, and a ring that starts late could then be counted as slow.

Each count sets its code at a ref rising edge, opens the window at the next falling edge, closes it 3 T later and reads the sum 1 T after that. A count takes 4.5 T from code to read, and counts follow each other every 5 T because the next code waits for a rising edge. The times below are taken from the rising edge R at which the synchroniser releases.

| Step | Edge | Time after R | Time after rst_n |
|---|---|---|---|
| Synchroniser releases | ref rise | 0 | 1 to 2 T |
| First code (3'b100) counted | ref rise | 3 T | 4 to 5 T |
| Window of count k opens | ref fall | 3.5 T + 5(k-1) T | 4.5 to 5.5 T for k = 1 |
| Window closes | ref fall | 3 T after opening | |
| Sum read | ref fall | 1 T after closing | |
| Closure (park, fast, cal_done, final trim) | ref rise | 23 T | 24 to 25 T |
| div_run rises | clk fall | first one after closure | |
| en rises | ref fall | 23.5 T | |
| fast falls | ref fall | 39.5 T (16.5 T after closure) | |

Calibration therefore ends 24 to 25 T (1.235 to 1.286 us) after rst_n, against the 21 T of the first plan. Each repeated count adds 5 T, so four repeats bring it to 44 to 45 T (2.26 to 2.31 us). Because en rises half a period after closure, the PFD first compares at the next ref rising edge, and the fast gear covers 16 comparisons before it falls at a falling edge, when the pump is idle.

## Search

Counts 1 to 3 are a successive search, MSB first, from 3'b100. A sum below 48 means that the ring is slow at that code, so the bit is cleared. At 48 or above it is kept. Count 4 takes the neighbour of the third code on the side that the third count points to: one code higher if the third sum was 48 or more (clamped at 7), one code lower otherwise. The choice is then made between the third and the fourth code.

| Sums of the two codes | Code kept |
|---|---|
| Both 48 or more | The higher code |
| Both below 48 | The lower code |
| One on each side | The one nearer 48, a tie going to the higher code |

A clock that does not follow trim therefore ends at code 7 if its sum is 48 or more and at code 0 otherwise.

A sum below 24 means that the ring is not running yet, and the count is repeated with the same code. At most four repeats are allowed in the whole calibration. After that, a low sum is taken as it is and clears its bit.

## Counters

The window reaches two 6-bit counters, one on each clk edge, each through a two-flop synchroniser on its own edge, so the sum (48 at 155.52 MHz) moves in steps of one count (2.1%). The counters saturate at 63. They are cleared asynchronously by a flop in the ref domain that is high from each read until the next window opens, and during reset and after closure. The clear must come from the ref domain because the ring may be stopped. It is released at the edge that opens the window, which is safe because the counters see the window only two clk edges later.

Note that the read 1 T after closing assumes that the close has reached both counters, which takes two edges of each polarity. A ring slower than about 40 MHz may still be counting when the sum is read. Such a ring gives sums below 12 and is normally repeated, but a binary counter read during an increment can give a wrong value.

## Co-simulation view

`ip/cal_logic.spice` contains the subcircuit below. It must be included by the deck (or by a file that the deck includes), and never listed in `[library] cells` of the sign-off configuration, for the reason given under Library path.

    .subckt cal_logic rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb cal_done vdd vss

The three inputs reach the model through adc_bridges with both thresholds at {vdd/2}. The model is the wrapper `rtl/cal_logic.sv`, because vlnggen reorders ports. Its vectors are listed below, first node first, which is the top bit of each vector.

| Vector | Bits, first to last |
|---|---|
| Input | rst_n, ref, clk |
| Output | trim2, trim1, trim0, park, en, div_run, fast, cal_done, window |

The last output bit is the count window. It reaches the internal node `window` (probe it as `v(xcal.window)`) through its dac_bridge and drives nothing else. Every other output drives a kit sky130_fd_sc_hd__buf_2 on vdd and vss, and parkb and fastb come from sky130_fd_sc_hd__inv_2 on the same bridge outputs, so that levels follow the supply during its ramp. Every bridge and the d_cosim model have explicit 50 ps delays.

The d_cosim shim that vlnggen compiles keeps the last output values in static memory. Use one cal_logic instance per circuit and one transient per ngspice process (no alterparam or reset loops).

### Library path

The model line reads `simulation="$ROOT/build/cosim/cal_logic.so"`. `signoff sim` replaces `$ROOT` with the project root in the deck and in every project file that the deck includes, at any depth. It does not replace it in the schematic of a cell listed in `[library] cells`. A test configuration that listed cal_logic there failed with "d_cosim failed to load simulation binary $ROOT/build/cosim/cal_logic.so". Note that ngspice goes on after such a failure with every output low, so check the log of a hand run for this message.

Plain ngspice passes the path to dlopen unchanged, as a path relative to the working folder. For a hand run, place a symbolic link named `$ROOT` that points at the project root in your run folder:

    ln -s /path/to/project '$ROOT'

## Building

`make` (or `make cosim`) builds `build/cosim/cal_logic.so` from rtl/ with `ngspice -n vlnggen` and Verilator's `-Wall`, with no warning waived. The build starts from an empty `build/cosim`, uses relative source paths, skips any `.spiceinit` and drops CFLAGS, CXXFLAGS, CPPFLAGS, LDFLAGS and OBJCACHE from the environment. Two builds from different folders, one with no HOME and CXXFLAGS=-O3, gave byte-identical libraries. The library must be rebuilt after any change to rtl/, before a simulation.

`--x-initial-edge` is passed because Verilator's two-state model starts with every flop at 0 and sees no edge on a reset that is low from time zero. Without it, trim read 3'b000 until the first ref edge.

## Bench

`benches/cal_cosim.sp` runs the logic alone for 3 us. The supply ramps from 0 V in 200 ns. ref comes from a 50 ohm source with 200 ps edges, and rst_n rises at `rst_time` (250 ns) through 50 ohm. clk comes through 50 ohm from one of eight pulse sources, chosen by the present trim code. Source k runs at fclk/(1 + k fstep), so with the default fstep = 0 the clock ignores trim. `clk_delay` starts every source late. Each output is loaded with an estimated capacitance of its next stage.

| Figure | Meaning |
|---|---|
| code | Trim code when en rises |
| cal_end_us | cal_done rise after rst_n rise |
| first_window_ns | First window opening after rst_n rise |
| counts | Counts taken, 4 plus the repeats |
| en_delay_ns | en rise after cal_done rise, expected 0.5 T (25.7 ns) |
| div_run_delay_ns | div_run rise after cal_done rise, at most one clk period |
| fast_ns | fast high time, expected 16.5 T (848.8 ns) |

With fstep other than 0, switching the source at closure can put a clk edge right after closure, so div_run_delay_ns is meaningful only with fstep = 0.

A 3 us run takes about 6 s under `signoff sim` at any corner. A hand run with the combined model file takes 9 s, or 15 to 17 s with fstep other than 0 because the eight sources add breakpoints.

## Results

These runs are of the RTL in d_cosim with the kit buffers as schematics. The default deck was run with `signoff sim` through a test configuration holding only this bench, at every corner.

| Corner | code | cal_end_us | first_window_ns | counts | en_delay_ns | div_run_delay_ns | fast_ns |
|---|---|---|---|---|---|---|---|
| tt | 7 | 1.242 | 238.81 | 4 | 25.66 | 3.13 | 848.75 |
| ss_cold | 7 | 1.2421 | 238.81 | 4 | 25.62 | 3.08 | 848.74 |
| ss_hot | 7 | 1.2421 | 238.81 | 4 | 25.64 | 3.11 | 848.74 |
| ff_cold | 7 | 1.242 | 238.81 | 4 | 25.67 | 3.14 | 848.74 |
| ff_hot | 7 | 1.242 | 238.81 | 4 | 25.67 | 3.14 | 848.74 |

At exactly 8 times the reference, every window holds exactly 48 edges, so every bit is kept and the code is 7. The other cases were run by hand at tt with plain ngspice. The expected sum of code k is 6 f(k)/fref, within one count.

| Case | Parameters | Expected | code | counts | cal_end_us | first_window_ns |
|---|---|---|---|---|---|---|
| Slow fixed clock | fclk = 150 MHz | 0 (sum 46.3) | 0 | 4 | 1.242 | 238.8 |
| Fast fixed clock | fclk = 200 MHz | 7 (sum 61.7) | 7 | 4 | 1.242 | 238.8 |
| Nearest code 3 | fclk = 203 MHz, fstep = 0.1 | 3 (sums 48.2 and 44.8) | 3 | 4 | 1.242 | 238.8 |
| Nearest code 5 | fclk = 232.3 MHz, fstep = 0.1 | 5 (sums 51.2, 47.8 and 44.8) | 5 | 4 | 1.242 | 238.8 |
| Late clock | as code 3, clk_delay = 600 ns | 3, one repeat | 3 | 5 | 1.499 | 238.8 |
| Later clock | as code 3, clk_delay = 1.45 us | 3, four repeats | 3 | 8 | 2.271 | 238.8 |
| No clock | clk_delay = 5 us | 0, four repeats | 0 | 8 | 2.271 | 238.8 |
| Reset just before a ref edge | rst_time = 257.0 ns | 4.5 T | 7 | 4 | 1.235 | 231.8 |
| Reset just after a ref edge | rst_time = 257.4 ns | 5.5 T | 7 | 4 | 1.286 | 282.9 |

The code 3, code 5 and late cases were also run under `signoff sim` at ss_cold and ff_hot, with the same codes and counts. In a further hand run at tt, rst_n fell again at 2.5 us. park returned high 0.23 ns later, and trim returned to 3'b100 while en and div_run went low.

Ties and sums exactly at a code boundary were not run in ngspice, because the bench cannot show the sums. The Verilator testbench under Verification covers them. The logic was not run with the transistor VCO in this bench.

## Flow

`make flow` (or `flow/run.sh`) places and routes the logic with the kit's OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) and then times the routed design with OpenSTA. It starts from an empty `build/flow`, which holds the results, logs and reports, and it never writes under `$FLOW_HOME`. The configuration is `flow/config.mk`, the constraints are `flow/constraint.sdc`, and `flow/timing.tcl` is the timing run of one corner. The `cal_flow` bench of `signoff/geosyn.toml` runs the same script.

### Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog through its built-in read_slang |
| ABC_CLOCK_PERIOD_IN_PS | 4000 | The stock flow would read the first `-period` of the SDC as text, which is a Tcl variable here |
| CORNERS | slow fast | The stock flow otherwise repairs the typical corner only |
| SLOW_LIB_FILES | ss_100C_1v60 | Slower than the slowest project corner (1.62 V, 85 C) |
| FAST_LIB_FILES | ff_n40C_1v95 | The kit's fastest view, next to the fastest project corner (1.98 V, -40 C) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | Margin for the difference between the flow's and the final timing |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | The SDC is sourced again once the tree is built, then timing is repaired |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.55 | A square core of about 95 um with easy routing |
| DETAILED_ROUTE_END_ITERATION | 20 | Bounds the router by iterations |
| NUM_CORES | 2 | Limits OpenROAD to two threads |

The script sets TMPDIR=/tmp and TERM=dumb, because Yosys's abc can hang without them, and it clears MAKEFLAGS so that `make -j` does not reach the flow.

### Constraints

clk is constrained at 250 MHz (4.0 ns) and not at the locked 155.52 MHz, because during calibration the ring runs every trim code at mid-supply and reaches about 210 MHz at code 0 at the fast corners. ref_clk has its own period of 51.44 ns. Both clocks have an uncertainty of 0.1 ns for setup and 0.05 ns for hold, and the SDC sets the 5% derates (1.05 late, 0.95 early, on cells and nets). Inputs are driven by sky130_fd_sc_hd__buf_2 and every output is loaded with 5 fF.

The two clocks are not declared as groups. Every path between them is bounded by one of the exceptions below, so a new crossing added to the RTL is timed as a synchronous path and shows up as a violation. Each bound is a `set_max_delay -ignore_clock_latency` of one destination clock period, with `set_false_path -hold` on the same paths.

| Crossing | Paths | Bound | Reason |
|---|---|---|---|
| window | ref_clk to the D of rise_sync[0] and fall_sync[0] | 4.0 ns | Each counter takes the window through its own two-flop synchroniser |
| clear | ref_clk to RESET_B of the rise_* and fall_* flops | 4.0 ns | Asynchronous clear, released as the window opens. The counters see the window two clk edges later |
| Count read | clk to the D of sum_read | 51.44 ns | The counts are read 1 T after the window closed and are stable for the whole T |
| Divider start | ref_clk to the D and RESET_B of div_run | 4.0 ns | A single flop on the falling clk edge. A late resolution starts the divider one VCO period later, which the loop absorbs. The reset of div_run is released while closed is low |
| Reset input | rst_n to reset_pipe | 51.44 ns | Asynchronous input, released through the two-flop synchroniser on ref |

The reset released by reset_pipe is synchronous to ref_clk and keeps its recovery and removal checks. Output budgets count from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off tool's SDC helpers). Every ref-domain output (trim, park, en, fast, cal_done, window) has an output delay of 0 against both ref edges, so it must settle within half a reference period. This is what trim needs before the window opens, and what en needs before the next comparison of the PFD. div_run has an output delay of 0 against the rising clk edge, at which the divider's first stage toggles, which leaves it half a clk period (2 ns).

### Results

The figures below come from `make flow`, which took 2 min 8 s of wall time on two cores (96 s in ORFS, of which about 30 s is pin access in each of global and detailed routing). Each corner is timed in its own OpenSTA session with only that corner's Liberty loaded and with the parasitics that the flow extracted from the routed layout (OpenRCX, `6_final.spef`). OpenSTA's `check_setup` must be clean at each corner, or the script fails.

| Figure | Slow | Fast | Worst path |
|---|---|---|---|
| Setup slack | 0.103 ns | 1.510 ns | fall_count[1] to fall_count[4] (slow), div_run to its port (fast) |
| Hold slack | 0.519 ns | 0.123 ns | fall_sync[0] to fall_sync[1] at both corners |

| Figure | Value |
|---|---|
| setup_slack_ns | 0.103 |
| hold_slack_ns | 0.123 |
| route_violations | 0 (detailed router's final count) |
| power_uw | 510 at the fast corner (350 at the slow corner) |
| Cells | 313 after routing (283 after synthesis), with 60 flops, 13 clock tree cells and 24 repair buffers. The 111 tap cells and the fill are not counted |
| Cell area | 3810 um2 (3247 um2 after synthesis) |
| Die | 100 um by 100 um (10063 um2) |

The power is the flow's own report, with its default switching activity and clk at the constrained 250 MHz. Clock power is about half of it. Because the counters count only during the windows and clk runs at 155.52 MHz once locked, this figure is an upper bound.

The only path near its limit is the 6-bit counter on the falling clk edge at the slow corner. The increment is mapped to a ripple of half adders, followed by the saturation and enable logic, and takes 3.4 ns of the 4.0 ns period. It meets the constraint, so the RTL has no timing problem at 250 MHz, but a faster clk or a wider counter would need a different structure. If the slack turns negative after a change of the RTL, read the paths in `build/flow/timing_slow.log`.

## Verification

### Testbench

`make cal-bench` verilates `rtl/geosyn_cal.sv` with `benches/cal_bench/cal_bench.cpp` into `build/cal_bench` and runs every case. It prints the trial codes and sums of each case as it goes and ends with `failures = N`, the number of failed checks. Sign-off runs the same target as the bench `cal_bench`, at no corner. A testbench that does not build or crashes makes the target exit non-zero without a `failures` line.

Each case gives the sum of each of the eight codes. The testbench drives ref at T = 51.44 ns and a ring whose frequency follows trim, with the edges of a code placed at floor(n 3T/sum) femtoseconds after an anchor. Every 3 T interval then holds exactly that many edges of both polarities, whatever its phase, so a sum can be set exactly on 47, 48 or 49. The anchor moves to the first edge after a change of code. A sum must be at least 13, so that this edge comes before the window opens and the last edges of a window reach both counters before the read. A late ring starts between two counts, 0.25 T before the code of its first whole count is set.

A reference model of the search, written from the sections above and not from the RTL, takes the sums and the number of counts taken before the ring starts. It returns the trial codes, the sums read, the repeats and the final code. From these the testbench builds the time of every change of trim, window, park, cal_done, fast and en, as listed under Sequence, and expects div_run at the first clk fall after closure. These are compared with the changes that the RTL makes, up to 36 T after closure. Each signal whose changes differ in value or time counts as one failed check. A first window outside 4.5 to 5.5 T after rst_n, and any output that leaves its reset value while rst_n is low, count as one more each. The release and the ring phase move from case to case, and nothing is random.

| Group | Cases | Checked |
|---|---|---|
| Boundaries | Clocks that ignore trim at sums of 47, 48 and 49. Code 4 at 47, 48 and 49. Codes 2, 3 and 4 at 48, 47 and 46. Code 7 at 48. Code 0 at 47 | A sum of 48 keeps its bit, 47 clears it |
| Ties | Third and fourth sums of 50 and 46, and of 49 and 47, with the fourth code above and below the third | A tie goes to the higher code |
| Band ends | Every code too fast (sums 100 to 86, every sum 126, every sum 160), every code too slow (46 to 25) | Codes 7 and 0, counters stopped at 63 |
| Late and slow rings | Ring stopped for 1, 4, 5 and 6 counts. Sums of 13, 23 and 24 on every code. No ring. Sums of 20 at codes 6 and 7, with and without a ring stopped for 2 counts | Repeats, at most four in the calibration, and later low sums taken as they are |
| Reset | A second reset in the second window, during the repeats, 0.1 T before closure and in the fast gear | The run up to the reset, the reset values, and a whole second run with four repeats available again |
| Sweep | 146 linear bands, the sum falling by 1, 2, 3, 4 or 6 a code, from 44 at code 0 upward | Every code and boundary reached by a monotonic band |

The testbench does not reach the depth of the synchronisers, since a single flop gives the same sums in RTL, nor a ring that starts inside a window, whose sum depends on its phase.

### Reset test

`make cal-reset` compiles `benches/cal_reset/cal_reset.sv` with the RTL in Icarus (`iverilog -g2012`) and runs it. Sign-off runs it as the bench `cal_reset`, at no corner. Nothing is initialised, so every flop starts unknown, and every output reads X before the first reset. Four copies of the logic share ref. The ring of the first runs from time zero, those of the second and third are stopped low and high throughout, and the fourth starts 2 T after the release.

rst_n is X until 3 T + 1.7 ns, low for 8 T and then high for 66 T, long enough for a calibration with four repeats and the fast gear. It is then low again for 5 T and high for 66 T. Every output bit (trim[2:0], park, en, div_run, fast, cal_done, window) is sampled 1 ps after each change of rst_n and every 0.5 ns from the first assertion on. The figure `unknown_outputs` counts each bit that is X or Z at any sample, once for each copy and for each of three stages (the first reset, the first calibration, and the second reset with the calibration after it), so it is at most 108.

### Results

| Command | Figure | Wall time |
|---|---|---|
| `make cal-bench` | failures = 0, 177 cases, none failed | 5 to 7 s, of which the run takes 0.1 s |
| `signoff sim signoff/geosyn.toml cal_bench --corner tt --samples 0` | failures = 0 | 7 s |
| `make cal-reset` | unknown_outputs = 0 | 1 s |
| `signoff sim signoff/geosyn.toml cal_reset --corner tt --samples 0` | unknown_outputs = 0 | 3 s |
| `make cal-bench` in a copy of the project with the planted tie fault | failures = 28, 27 of 177 cases failed | 6 s |
| `signoff run signoff/geosyn.toml --only faults` | the tie fault caught by calibration_bench at 28 | 4 min for both faults |

The planted fault gives a tie to the lower code. Its 28 failed checks fall in 27 cases, every one on trim at closure: the four tie cases, three reset cases whose runs end in a tie (the reset in the fast gear fails in both of its runs), and 20 bands of the sweep. No bug was found in the RTL. In the reset test, the second and third copies end at code 0 without a div_run rise, as they must with no clk.

## Problems met

- The adc_bridge and dac_bridge ports are vectors, so a bridge for each pin with a bare port failed with "Missing [, an array connection was expected". One bridge for all inputs and one for all outputs, with bracketed port lists, fixed it.
- vlnggen names its library after the first `.v` source, so with `.sv` sources it wrote a file named `.so`. The Makefile renames it.
- With absolute source paths, the library bytes changed with the checkout folder. The build now runs in build/cosim with relative paths.
- The two-state model started with trim at 3'b000 until the first ref edge. `--x-initial-edge` applies the reset at time zero.
- ngspice has no `round()` in measure expressions. The bench uses `floor(x + 0.5)`.
