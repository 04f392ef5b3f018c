# Calibration logic

The calibration logic (`rtl/geosyn_cal.sv`) picks the VCO trim code at power-up. With the control node parked, it counts VCO edges over three reference periods for four trial codes, keeps the code nearest 155.52 MHz and closes the loop in the fast gear. It runs on ref (T = 51.44 ns) and on clk, the undivided VCO clock.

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

The release of rst_n passes a two-flop synchroniser on ref. The sequence then waits three whole ref cycles, so that a ring that starts late is not counted as slow. Times are taken from the ref rising edge R at which the synchroniser releases.

| Step | Edge | Time after R | Time after rst_n |
|---|---|---|---|
| Synchroniser releases | ref rise | 0 | 1 to 2 T |
| First code (3'b100) counted | ref rise | 3 T | 4 to 5 T |
| Window of count k opens | ref fall | 3.5 T + 5(k-1) T | 4.5 to 5.5 T for k = 1 |
| Window closes | ref fall | 3 T after opening | |
| Sum read | ref fall | 1 T after closing | |
| Closure (park, fast, cal_done, final trim) | ref rise | 23 T | 24 to 25 T (1.235 to 1.286 us) |
| div_run rises | clk fall | first one after closure | |
| en rises | ref fall | 23.5 T | |
| fast falls | ref fall | 39.5 T (16.5 T after closure) | |

Each repeated count adds 5 T, so four repeats end calibration 44 to 45 T (2.26 to 2.31 us) after rst_n.

## Search

Counts 1 to 3 are a successive search, MSB first, from 3'b100. A sum of 48 or more keeps the bit and a sum below 48 clears it. Count 4 tries the neighbour of the third code, one code higher if the third sum was 48 or more (clamped at 7) and one lower otherwise. The code is then kept as below.

| Sums of the two codes | Code kept |
|---|---|
| Both 48 or more | The higher code |
| Both below 48 | The lower code |
| One on each side | The one nearer 48, a tie going to the higher code |

A sum below 24 means that the ring is not running yet, and the count is repeated with the same code. After four repeats in the whole calibration, a low sum is taken as it is.

## Counters

Two 6-bit counters, one on each clk edge, take the window through their own synchronisers (see Constraints). The sum is 48 at 155.52 MHz, moves in steps of one count (2.1%) and saturates at 63. A ref-domain flop clears the counters from each read until the next window opens, during reset and after closure, because the ring may be stopped.

Note that a ring slower than about 40 MHz may still be counting at the read. Its sum is below 12 and normally repeated, but a counter read during an increment can give a wrong value.

## Co-simulation view

In ngspice the logic runs through XSPICE d_cosim and a Verilator library built from the wrapper `rtl/cal_logic.sv`. Include `ip/cal_logic.spice` from the deck, never through `[library] cells` (see Problems met).

    .subckt cal_logic rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb cal_done vdd vss

Probe the count window as `v(xcal.window)`. Use one instance per circuit and one transient per ngspice process, because the shim keeps its outputs in static memory. For a hand run, link `$ROOT` to the project root in the run folder (`ln -s /path/to/project '$ROOT'`) and check the log for "d_cosim failed to load simulation binary", because ngspice then goes on with every output low.

`make cosim` builds `build/cosim/cal_logic.so` with `ngspice -n vlnggen` and Verilator's `-Wall`, with no warning waived. Rebuild it after any change to rtl/.

## Co-simulation bench

`benches/cal_cosim.sp` runs the logic alone for 3 us, with rst_n rising at `rst_time` (250 ns). clk comes from eight sources chosen by trim, source k at fclk/(1 + k fstep), delayed by `clk_delay`. div_run_delay_ns is meaningful only with the default fstep = 0.

| Figure | Meaning |
|---|---|
| code | Trim code when en rises |
| cal_end_us | cal_done rise after rst_n rise |
| first_window_ns | First window opening after rst_n rise |
| counts | Counts taken, 4 plus the repeats |
| en_delay_ns | en rise after cal_done rise, expected 0.5 T (25.7 ns) |
| div_run_delay_ns | div_run rise after cal_done rise, at most one clk period |
| fast_ns | fast high time, expected 16.5 T (848.8 ns) |

The runs below are of the RTL in d_cosim with the kit buffers as schematics. The default deck was run with `signoff sim` through a test configuration holding only this bench. At exactly 8 times the reference every window holds 48 edges, so every bit is kept and the code is 7.

| Corner | code | cal_end_us | first_window_ns | counts | en_delay_ns | div_run_delay_ns | fast_ns |
|---|---|---|---|---|---|---|---|
| tt | 7 | 1.242 | 238.81 | 4 | 25.66 | 3.13 | 848.75 |
| ss_cold | 7 | 1.2421 | 238.81 | 4 | 25.62 | 3.08 | 848.74 |
| ss_hot | 7 | 1.2421 | 238.81 | 4 | 25.64 | 3.11 | 848.74 |
| ff_cold | 7 | 1.242 | 238.81 | 4 | 25.67 | 3.14 | 848.74 |
| ff_hot | 7 | 1.242 | 238.81 | 4 | 25.67 | 3.14 | 848.74 |

These cases were run by hand at tt with plain ngspice. The expected sum of code k is 6 f(k)/fref, within one count.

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

The code 3, code 5 and late cases gave the same codes and counts under `signoff sim` at ss_cold and ff_hot. A second reset at 2.5 us (hand run, tt) returned park high 0.23 ns later and trim to 3'b100, with en and div_run low. Ties and exact boundary sums were not run in ngspice, because the bench cannot show the sums. The logic was not run with the transistor VCO in this bench.

## Flow

`make flow` (or `flow/run.sh`) places and routes the logic with the kit's OpenROAD-flow-scripts (platform sky130hd) into an empty `build/flow`, then times it with OpenSTA. The `cal_flow` bench of `signoff/geosyn.toml` runs the same script.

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

The script sets TMPDIR=/tmp and TERM=dumb, because Yosys's abc can hang without them, and clears MAKEFLAGS to keep `make -j` out of the flow.

### Constraints

clk is constrained at 250 MHz (4.0 ns), because during calibration the ring reaches about 210 MHz at code 0 at the fast corners. ref_clk has its own 51.44 ns period. The SDC sets 0.1 ns setup and 0.05 ns hold uncertainty, 5% derates, a buf_2 drive on inputs and 5 fF on outputs.

The clocks are not grouped. Each crossing is bounded by a `set_max_delay -ignore_clock_latency` of one destination period, with `set_false_path -hold`, so a new crossing shows up as a violation.

| Crossing | Paths | Bound | Reason |
|---|---|---|---|
| window | ref_clk to the D of rise_sync[0] and fall_sync[0] | 4.0 ns | Each counter takes the window through its own two-flop synchroniser |
| clear | ref_clk to RESET_B of the rise_* and fall_* flops | 4.0 ns | Asynchronous clear, released as the window opens. The counters see the window two clk edges later |
| Count read | clk to the D of sum_read | 51.44 ns | The counts are read 1 T after the window closed and are stable for the whole T |
| Divider start | ref_clk to the D and RESET_B of div_run | 4.0 ns | A single flop on the falling clk edge. A late resolution starts the divider one VCO period later, which the loop absorbs. The reset of div_run is released while closed is low |
| Reset input | rst_n to reset_pipe | 51.44 ns | Asynchronous input, released through the two-flop synchroniser on ref |

Counted from the mean clock arrival (`at_mean_arrival`), ref-domain outputs must settle within half a reference period and div_run within half a clk period (2 ns). The synchronised reset keeps its recovery and removal checks.

### Results

These come from `make flow`, which took 2 min 8 s of wall time on two cores. Each corner is timed in its own OpenSTA session with the parasitics extracted from the routed layout, and the script fails unless `check_setup` is clean.

| Figure | Slow | Fast | Worst path |
|---|---|---|---|
| Setup slack | 0.103 ns | 1.510 ns | fall_count[1] to fall_count[4] (slow), div_run to its port (fast) |
| Hold slack | 0.519 ns | 0.123 ns | fall_sync[0] to fall_sync[1] at both corners |

The bench figures `setup_slack_ns` (0.103) and `hold_slack_ns` (0.123) are the worst of the two corners.

| Figure | Value |
|---|---|
| route_violations | 0 (detailed router's final count) |
| power_uw | 510 at the fast corner (350 at the slow corner) |
| Cells | 313 after routing (283 after synthesis), with 60 flops, 13 clock tree cells and 24 repair buffers. The 111 tap cells and the fill are not counted |
| Cell area | 3810 um2 (3247 um2 after synthesis) |
| Die | 100 um by 100 um (10063 um2) |

The power uses the flow's default activity with clk at 250 MHz, so it is an upper bound. The slow-corner setup path is the falling-edge counter, whose ripple increment and saturation logic take 3.4 ns of the 4.0 ns period, so a faster clk or a wider counter would need a different structure. If the slack turns negative after a change of the RTL, read the paths in `build/flow/timing_slow.log`.

## Verification

### Testbench

`make cal-bench` verilates `rtl/geosyn_cal.sv` with `benches/cal_bench/cal_bench.cpp`, runs every case and ends with `failures = N`. Sign-off runs it as the bench `cal_bench`.

Each case sets the sum of each code. The ring places the edges of a code at floor(n 3T/sum) femtoseconds after an anchor at its first edge, so every 3 T interval holds exactly that many edges and a sum can be set on 47, 48 or 49. Sums are at least 13, so that the last edges of a window reach both counters before the read.

A reference model of the search, written from this note and not from the RTL, gives the trial codes, repeats and final code. From it the testbench predicts every change of trim, window, park, cal_done, fast, en and div_run up to 36 T after closure. Each signal that differs from the RTL counts as one failed check, as do a first window outside 4.5 to 5.5 T and an output that leaves its reset value while rst_n is low. Nothing is random.

| Group | Cases | Checked |
|---|---|---|
| Boundaries | Clocks that ignore trim at sums of 47, 48 and 49. Code 4 at 47, 48 and 49. Codes 2, 3 and 4 at 48, 47 and 46. Code 7 at 48. Code 0 at 47 | A sum of 48 keeps its bit, 47 clears it |
| Ties | Third and fourth sums of 50 and 46, and of 49 and 47, with the fourth code above and below the third | A tie goes to the higher code |
| Band ends | Every code too fast (sums 100 to 86, every sum 126, every sum 160), every code too slow (46 to 25) | Codes 7 and 0, counters stopped at 63 |
| Late and slow rings | Ring stopped for 1, 4, 5 and 6 counts. Sums of 13, 23 and 24 on every code. No ring. Sums of 20 at codes 6 and 7, with and without a ring stopped for 2 counts | Repeats, at most four in the calibration, and later low sums taken as they are |
| Reset | A second reset in the second window, during the repeats, 0.1 T before closure and in the fast gear | The run up to the reset, the reset values, and a whole second run with four repeats available again |
| Sweep | 146 linear bands, the sum falling by 1, 2, 3, 4 or 6 a code, from 44 at code 0 upward | Every code and boundary reached by a monotonic band |

The testbench does not reach the depth of the synchronisers, nor a ring that starts inside a window.

### Reset test

`make cal-reset` runs `benches/cal_reset/cal_reset.sv` with the RTL in Icarus (`iverilog -g2012`), and sign-off runs it as the bench `cal_reset`. Nothing is initialised. Four copies share ref, with a ring running, stopped low, stopped high, and starting 2 T after the release. rst_n is X until 3 T + 1.7 ns, then low for 8 T, high for 66 T, low for 5 T and high for 66 T. Every output bit is sampled every 0.5 ns from the first assertion, and `unknown_outputs` counts each bit found X or Z, once per copy and per stage, so it is at most 108.

### Results

| Command | Figure | Wall time |
|---|---|---|
| `make cal-bench` | failures = 0, 177 cases, none failed | 5 to 7 s, of which the run takes 0.1 s |
| `signoff sim signoff/geosyn.toml cal_bench --corner tt --samples 0` | failures = 0 | 7 s |
| `make cal-reset` | unknown_outputs = 0 | 1 s |
| `signoff sim signoff/geosyn.toml cal_reset --corner tt --samples 0` | unknown_outputs = 0 | 3 s |
| `make cal-bench` in a copy of the project with the planted tie fault | failures = 28, 27 of 177 cases failed | 6 s |
| `signoff run signoff/geosyn.toml --only faults` | the tie fault caught by calibration_bench at 28 | 4 min for both faults |

The planted fault sends a tie to the lower code. Its 28 failed checks fall in 27 cases, all on trim at closure. No bug was found in the RTL. In the reset test the copies with a stopped ring end at code 0 without a div_run rise.

## Problems met

- Bridge ports are vectors, so a bridge for each pin failed with "Missing [, an array connection was expected". One bridge for all inputs and one for all outputs fixed it.
- vlnggen names the library after the first `.v` source, so it wrote `.so` for `.sv` sources. The Makefile renames it.
- With absolute source paths the library changed with the checkout folder. The build now uses relative paths, and builds from two folders (one with no HOME and CXXFLAGS=-O3) gave byte-identical libraries.
- Verilator's two-state model saw no edge on a reset low from time zero, so trim read 3'b000 until the first ref edge. `--x-initial-edge` fixed it.
- `signoff sim` does not replace `$ROOT` in a cell listed in `[library] cells`, so listing cal_logic there failed with "d_cosim failed to load simulation binary $ROOT/build/cosim/cal_logic.so". The deck now includes it.
- ngspice has no `round()` in measure expressions. The bench uses `floor(x + 0.5)`.
