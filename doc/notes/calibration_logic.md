# Calibration logic

The calibration logic (`rtl/geosyn_cal.sv`) picks the VCO trim code at power-up. With the control node parked, it counts VCO edges over three reference periods for four trial codes, keeps the code nearest 155.52 MHz and closes the loop in the fast gear. It closes only on a running ring, and it keeps watching both clocks once the loop is closed, so cal_done is low whenever the ring or the reference has stopped. A ring that stays stopped for eight counts in a row raises cal_fail, which tells a dead ring apart from a calibration in progress. cal_fail also rises when the code kept at closure leaves the ring further from 155.52 MHz than the loop can pull. It runs on ref (T = 51.44 ns) and on clk, the undivided VCO clock.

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
| fast_out | output | 0 | Fast unit of the pump onto vctrl. It rises at the eighth ref fall after en, so the first eight compares run without it, and it falls with fast |
| cal_done | output | 0 | High once the loop is closed on a running ring. It stays low while the ring does not run and falls when ref is lost or the ring stops |
| cal_fail | output | 0 | High while either failure holds (see Fail flag). A ring failure is set by eight counts in a row below 24 and cleared by the next count of 24 or more. A band failure is set at a closure whose kept code reads below 44 or above 52 and cleared by a later closure within 44 to 52. Both are cleared while rst_n is low |
| window | output | 0 | Count window, for probing only. It keeps opening every 5 T after closure |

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
| fast_out rises | ref fall | 31.5 T (8.5 T after closure) | |
| fast and fast_out fall | ref fall | 39.5 T (16.5 T after closure) | |
| Window of check m after closure | ref fall | 23.5 T + 5m T | |

Each repeated count adds 5 T, and there is no limit on the repeats, so a ring that starts n counts late closes (24 + 5n) to (25 + 5n) T after rst_n.

## Search

Counts 1 to 3 are a successive search, MSB first, from 3'b100. A sum of 48 or more keeps the bit and a sum below 48 clears it. Count 4 tries the neighbour of the third code, one code higher if the third sum was 48 or more (clamped at 7) and one lower otherwise. The code is then kept as below.

| Sums of the two codes | Code kept |
|---|---|
| Both 48 or more | The higher code |
| Both below 48 | The lower code |
| One on each side | The one nearer 48, a tie going to the higher code |

A sum below 24 means that the ring is not running (it is below 77.8 MHz, half the target, which no code of a working band reaches), and the count is repeated with the same code until the ring runs. The search itself only ever sees sums of 24 or more.

## Failures

The logic closes only once the four counts of the search have read 24 or more, so a ring that never runs leaves the loop parked with cal_done low, however long it waits. It raises cal_fail at the eighth count below 24 in a row (see Fail flag). After closure the counts go on with the final code, one every 5 T, to check that the ring still runs, and a watchdog on clk checks that ref still runs. Either failure parks the loop and starts the calibration again. Only rst_n returns trim to 3'b100 at once. After a failure the code is held until the first count of the new calibration, so a ring that still runs stays near its calibrated frequency while the loop is parked.

| State | Entered on | park | cal_done | en, fast, fast_out, div_run | cal_fail | trim | Left on |
|---|---|---|---|---|---|---|---|
| Reset | rst_n low | 1 | 0 | 0 | 0 | 3'b100 | rst_n high, through the two-flop pipe |
| Waiting | Release edge of the pipe | 1 | 0 | 0 | Held | Held | 3 T later |
| Counting | End of the wait | 1 | 0 | 0 | Band failure held | Trial code | Fourth count of 24 or more |
| Retrying | A count below 24 | 1 | 0 | 0 | 1 from the eighth count below 24 in a row, or band failure held | Same code | Two counts of 24 or more in a row, the first of them repeated |
| Closed | Closure | 0 | 1 | en 0.5 T later, fast for 16.5 T, fast_out from 8.5 T to 16.5 T, div_run on the next clk fall | 1 if the kept code read below 44 or above 52, else 0 | Final code | A check below 24, or ref lost |
| Ring stopped | A check after closure below 24 | 1 | 0 | 0 | Held | Held | One T later, then Waiting |
| Ref lost | 32 clk rises with no ref rise seen | 1 | 0 | 0 | Held | Held | The third clk rise after ref's next rise, then the pipe and Waiting |

### Fail flag

cal_fail is the OR of two flags, ring_fail and band_fail, which are both cleared by rst_n alone, like the code. A failure therefore stays visible through a restart after closure and through a loss of ref. The two flags never change in opposite directions at the same ref rise, because the count just before a closure always ran, so the output cannot glitch.

Every count is judged at the ref rise 5 T after its code was set, which covers the repeats and the checks after closure. A 3-bit counter (stopped_counts) counts the counts below 24 in a row, and ring_fail rises at the eighth of them. The first count of 24 or more clears both, even when that count is itself repeated as the first one after a stop.

With a ring that never runs from reset, cal_fail rises at R + 43 T, 44 to 45 T (2.26 to 2.31 us) after rst_n. A ring that stops after closure is flagged at the seventh count of the new calibration, because the check that saw it stop is the first of the eight. Note that a ring running below 77.8 MHz at the code tried is flagged like a stopped one.

### Band failure

A ring that runs but has no code near 155.52 MHz (every code too slow or every code too fast) still closes, at code 0 or 7. The kept code's sum is therefore checked at closure. A sum below 44 or above 52, more than 4 counts (about one code step) from 48, is beyond what the loop's vctrl window can pull, so band_fail is set. A sum from 44 to 52 clears it. The loop closes and tries to lock either way, so cal_done, park, en and the gear are not affected. band_fail holds until rst_n falls or until a later closure, after a restart, keeps a code within 44 to 52.

The fourth count is judged from sum_read at closure. The third count's verdict is stored as the flop third_in_band instead of its sum, so the check needs only one comparator. When code 7 is counted twice, the third count decides, because the search keeps that count.

With a clock fixed at 100 MHz or 135 MHz (sums 31 and 42) the search closes at code 0 and cal_fail rises with cal_done at R + 23 T, 1.242 us after rst_n in the co-simulation bench.

### Late ring

A ring that starts inside a count window leaves a partial sum, which can lie above 24 and below 48 and would be taken as a slow code. In a review run of the logic with a ring that started 50 ns into the second window, the search closed two codes off, with a residual of 14%. The first count of 24 or more after a count below 24 is therefore repeated with the same code, and only the count after it is taken. The testbench starts late rings 1 T and 2.5 T into a window for this. The testbench does not start a ring inside the first window of a run, because the first window opens 4.5 T after the release and the ring starts within 200 ns of the supply ramp. The late-clock case of the co-simulation bench does.

### Lost reference

ref_toggle changes at every ref rise and reaches the clk domain through two flops. The counter ref_gap counts clk rises since the last change seen, and ref_lost is set when it has passed 31. That happens at the 35th clk rise after the last ref rise, 225 ns (4.4 T) at 155.52 MHz. A ring faster than about 600 MHz would be needed to set it falsely. ref_lost clears the reset pipe asynchronously, so every ref-domain flop except the code, ref_toggle, restart, stopped_counts and cal_fail is reset at once. div_run falls with them. The PFD is disabled by en low, park returns vctrl to VDD/2, and clk runs at the held code.

The watchdog counts clk edges, so it relies on the ring running while the pump drives vctrl towards a rail. With vctrl at ground the ring still runs at 81% of its VDD/2 frequency at codes 0 and 7 at tt, and at 89% at code 7 at ss_cold. These are hand runs with plain ngspice of the V2I, VCO and d2s schematics without the drawn core's wiring (deck `rail.sp` in the run folder `/work/runs/cal/rail`, 20 uA bias as in the tuning bench), so only the ratios are quoted. A ring that stops together with ref is not seen.

When ref comes back, ref_lost clears at the third clk rise after its first rise, and the pipe releases the sequence two ref rises later. The first window opens 5.5 T after that first ref rise, and a calibration without repeats closes 25 T (1.29 us) after it.

### Stopped ring

Each check after closure is read like a count. A sum below 24 sets the flop restart at the next ref rise, which clears the reset pipe for one T, so the new calibration's first window opens 6.5 T after that rise. A ring that stops between a read and the next window is seen 5 T after it stopped, and one that stops inside a window is seen at most 10 T (0.51 us) after. A ring that slows below 77.8 MHz over a whole window counts as stopped. The new calibration then retries until the ring runs again.

## Counters

Two 6-bit counters, one on each clk edge, take the window through their own synchronisers (see Constraints). The sum is 48 at 155.52 MHz, moves in steps of one count (2.1%) and saturates at 63. A ref-domain flop clears the counters from each read until the next window opens and during reset, because the ring may be stopped.

Note that a ring slower than about 40 MHz may still be counting at the read. Its sum is below 12 and normally repeated, but a counter read during an increment can give a wrong value.

## Co-simulation view

In ngspice the logic runs through XSPICE d_cosim and a Verilator library built from the wrapper `rtl/cal_logic.sv`. Include `ip/cal_logic.spice` from the deck, never through `[library] cells` (see Problems met).

    .subckt cal_logic rst_n ref clk trim0 trim1 trim2 park parkb en div_run fast fastb fast_out cal_done cal_fail vdd vss

Probe the count window as `v(xcal.window)`. Use one instance per circuit and one transient per ngspice process, because the shim keeps its outputs in static memory. For a hand run, link `$ROOT` to the project root in the run folder (`ln -s /path/to/project '$ROOT'`) and check the log for "d_cosim failed to load simulation binary", because ngspice then goes on with every output low.

`make cosim` builds `build/cosim/cal_logic.so` with `ngspice -n vlnggen` and Verilator's `-Wall`, with no warning waived. Rebuild it after any change to rtl/.

## Co-simulation bench

`benches/cal_cosim.sp` runs the logic alone for 3 us, with rst_n rising at `rst_time` (250 ns). clk comes from eight sources chosen by trim, source k at fclk/(1 + k fstep), delayed by `clk_delay`. div_run_delay_ns is meaningful only with the default fstep = 0.

| Figure | Meaning |
|---|---|
| code | Trim code when en rises |
| cal_end_us | cal_done rise after rst_n rise |
| first_window_ns | First window opening after rst_n rise |
| counts | Counts taken up to closure, 4 plus the repeats |
| en_delay_ns | en rise after cal_done rise, expected 0.5 T (25.7 ns) |
| div_run_delay_ns | div_run rise after cal_done rise, at most one clk period |
| fast_ns | fast high time, expected 16.5 T (848.8 ns) |
| fast_out_ns | fast_out rise after cal_done rise, expected 8.5 T (437.2 ns) |
| fast_out_end_ns | fast_out fall after cal_done rise, expected with fast |
| cal_fail_high | 1 if cal_fail crossed above VDD/2 after rst_n rise, 0 expected while kept_sum lies from 44 to 52 |
| cal_fail_at_en | 1 if cal_fail is above VDD/2 when en rises, which is a band failure |
| kept_sum | Sum of the kept code worked out from its source, 6 fclk/((1 + code fstep) fref). It is not counted |

The runs below are of the RTL in d_cosim with the kit buffers as schematics, from `signoff sim signoff/geosyn.toml cal_cosim --corner CORNER --samples 0`. At exactly 8 times the reference every window holds 48 edges, so every bit is kept and the code is 7. Every corner also gave cal_fail_at_en = 0 and kept_sum = 48.

| Corner | code | cal_end_us | first_window_ns | counts | en_delay_ns | div_run_delay_ns | fast_ns | fast_out_ns | fast_out_end_ns | cal_fail_high |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 1.242 | 238.81 | 4 | 25.66 | 3.12 | 848.75 | 437.19 | 848.74 | 0 |
| ss_cold | 7 | 1.2421 | 238.81 | 4 | 25.62 | 3.08 | 848.74 | 437.14 | 848.72 | 0 |
| ss_hot | 7 | 1.2421 | 238.81 | 4 | 25.64 | 3.10 | 848.74 | 437.17 | 848.72 | 0 |
| ff_cold | 7 | 1.242 | 238.81 | 4 | 25.67 | 3.14 | 848.74 | 437.19 | 848.73 | 0 |
| ff_hot | 7 | 1.242 | 238.81 | 4 | 25.67 | 3.15 | 848.74 | 437.19 | 848.73 | 0 |

These cases were run at tt with `signoff sim signoff/geosyn.toml cal_cosim --corner tt --samples 0 --at NAME=VALUE`, one `--at` for each parameter (for example `--at fclk=135e6 --at fstep=0`). The expected sum of code k is 6 f(k)/fref, within one count. Every row was run with the logic that flags a band failure. The rows with cal_fail_high = 1 miss the bench's rows `cal_code_fixed_clock` and `running_ring_not_flagged`, which are meant for the default run only.

| Case | Parameters | Expected | code | counts | cal_end_us | first_window_ns | fast_out_ns | cal_fail_high |
|---|---|---|---|---|---|---|---|---|
| Slow fixed clock | fclk = 150 MHz | 0 (sum 46.3) | 0 | 4 | 1.2421 | 238.83 | 437.19 | 0 |
| Band failure, slow | fclk = 100 MHz, fstep = 0 | 0 (sum 30.9), cal_fail at closure | 0 | 4 | 1.2421 | 238.85 | 437.23 | 1 |
| Band failure, slow | fclk = 135 MHz, fstep = 0 | 0 (sum 41.7), cal_fail at closure | 0 | 4 | 1.2421 | 238.82 | 437.20 | 1 |
| Fast fixed clock | fclk = 200 MHz | 7 (sum 61.7), cal_fail at closure | 7 | 4 | 1.2421 | 238.86 | 437.12 | 1 |
| Nearest code 3 | fclk = 203 MHz, fstep = 0.1 | 3 (sums 48.2 and 44.8) | 3 | 4 | 1.2421 | 238.82 | 437.19 | 0 |
| Nearest code 5 | fclk = 232.3 MHz, fstep = 0.1 | 5 (sums 51.2, 47.8 and 44.8) | 5 | 4 | 1.2421 | 238.81 | 437.17 | 0 |
| Late clock | as code 3, clk_delay = 600 ns | 3, two repeats (the ring starts 111 ns into the first window, and the first running count is repeated) | 3 | 6 | 1.7565 | 238.81 | 437.19 | 0 |
| Later clock | as code 3, clk_delay = 1.45 us | 3, five repeats (four stopped counts and the repeat) | 3 | 9 | 2.5281 | 238.81 | after 3 us | 0 |
| Reset just before a ref edge | rst_time = 257.0 ns | 4.5 T | 7 | 4 | 1.235 | 231.81 | 437.19 | 0 |
| Reset just after a ref edge | rst_time = 257.4 ns | 5.5 T | 7 | 4 | 1.2861 | 282.85 | 437.19 | 0 |

In the later-clock case fast_out rises and fast falls after the 3 us run, so `signoff sim` voids the run, and its figures were read from the run's log. A clock that never runs is the bench below. In the three band failures cal_fail_at_en is 1, so cal_fail was already high when en rose 0.5 T after closure. Ties and exact boundary sums were not run in ngspice, because the bench does not count the sums (kept_sum is worked out from the sources). The logic was not run with the transistor VCO in this bench.

## Dead-ring bench

`benches/cal_dead_ring.sp` is the same circuit with clk held still through 50 ohm at `clk_level` (0 V unless set) for 6 us, rst_n rising at 250 ns. The inputs carry the routed logic's loads at typical (ref 18 fF, clk 16 fF, rst_n 3 fF, from `make flow`). The bench `cal_dead_ring` of `signoff/geosyn.toml` runs it at every corner, and its rows hold cal_done_high, park_low and loop_enabled at 0 and windows at 21 or more.

| Figure | Meaning |
|---|---|
| windows | Windows opened, every one a retry of code 3'b100 |
| window_period_ns | Mean spacing of the windows, expected 5 T (257.2 ns) |
| first_window_ns | First window opening after rst_n rise |
| cal_done_max_v, park_min_v | Extremes of cal_done and park from rst_n rise to the end |
| parkb_max_v, en_max_v, div_run_max_v, fast_max_v, fast_out_max_v | Highest level of the other outputs over the same span |
| cal_done_high, park_low | 1 if cal_done crossed above or park below VDD/2 |
| loop_enabled | How many of en, div_run and fast crossed above VDD/2 |
| cal_fail_high | 1 once cal_fail has crossed above VDD/2, 1 expected |
| cal_fail_ns | cal_fail rise after rst_n rise, expected 44 to 45 T |
| cal_fail_counts | The count whose reading raised cal_fail, 8 expected |
| cal_fail_end_v | cal_fail at the end of the run, which must still be high |
| code | Trim code at the end |

Runs from `signoff sim signoff/geosyn.toml cal_dead_ring --corner CORNER --samples 0`, with the RTL in d_cosim and the kit buffers as schematics:

| Corner | windows | window_period_ns | first_window_ns | cal_done_max_v | park_min_v | cal_done_high | park_low | loop_enabled | cal_fail_high | cal_fail_ns | cal_fail_counts | cal_fail_end_v | code |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22 | 257.2 | 238.84 | 4.7e-9 | 1.80 | 0 | 0 | 0 | 1 | 2270.8 | 8 | 1.80 | 4 |
| ss_cold | 22 | 257.2 | 238.81 | 2.8e-9 | 1.62 | 0 | 0 | 0 | 1 | 2270.9 | 8 | 1.62 | 4 |
| ss_hot | 22 | 257.2 | 238.90 | 4.4e-9 | 1.62 | 0 | 0 | 0 | 1 | 2270.9 | 8 | 1.62 | 4 |
| ff_cold | 22 | 257.2 | 238.83 | 7.1e-9 | 1.98 | 0 | 0 | 0 | 1 | 2270.8 | 8 | 1.98 | 4 |
| ff_hot | 22 | 257.2 | 238.86 | 9.7e-8 | 1.98 | 0 | 0 | 0 | 1 | 2270.8 | 8 | 1.98 | 4 |

fast_out_max_v equals cal_done_max_v at every corner. With `--at clk_level=1.8` (clk held high) at tt the figures are the same as at tt above. With the library built from the previous logic, which took a fifth low count as it was, the tt run gave windows = 8, code 0, cal_done_high = 1, park_low = 1 and loop_enabled = 2, and every row missed.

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
| ref watchdog | ref_clk to the D of ref_sync[0] | 4.0 ns | ref_toggle enters the clk domain through its own two-flop synchroniser |
| Lost ref | clk to RESET_B of reset_pipe | 51.44 ns | ref_lost clears the pipe asynchronously and is released through its two flops, like rst_n |

Counted from the mean clock arrival (`at_mean_arrival`), ref-domain outputs must settle within half a reference period and div_run within half a clk period (2 ns). The synchronised reset keeps its recovery and removal checks. restart clears the pipe from the same ref rise that clocks it, so its removal check must hold for the pipe to stay cleared at that edge. It is timed as an ordinary same-clock check and is the worst hold path.

### Results

These come from `flow/run.sh` (the script behind `make flow`) on the logic with the band failure, which took 2 min 24 s of wall time on two cores. Each corner is timed in its own OpenSTA session with the parasitics extracted from the routed layout, and the script fails unless `check_setup` is clean.

| Figure | Slow | Fast | Worst path |
|---|---|---|---|
| Setup slack | 0.112 ns | 1.495 ns | rise_count[0] to rise_count[3] (slow), div_run to its port (fast) |
| Hold slack | 0.355 ns | 0.114 ns | Removal check from restart to reset_pipe[0] at both corners |

The bench figures `setup_slack_ns` (0.112) and `hold_slack_ns` (0.114) are the worst of the two corners. fast_out and cal_fail are timed as ref-domain outputs with the others. cal_fail now comes from an OR gate after its two flags. Its worst port slacks are 23.60 ns (setup) and 1.13 ns (hold) at the slow corner and 25.01 ns and 0.34 ns at the fast corner, and those of fast_out are 24.44 ns and 0.95 ns, and 25.23 ns and 0.27 ns. They come from a separate OpenSTA session on the same routed design.

| Figure | Value |
|---|---|
| route_violations | 0 (detailed router's final count) |
| power_uw | 735 at the fast corner |
| Cells | 427 after routing (397 after synthesis), with 76 flops and 8 clock buffers from CTS. The tap cells and the fill are not counted |
| Cell area | 4692 um2 (4160 um2 after synthesis) |
| Die | 113.1 um by 113.1 um (12781 um2) |

The power uses the flow's default activity with clk at 250 MHz, so it is an upper bound. The counters now run after closure too, so their share is spent for as long as the loop runs. The slow-corner setup path is a counter, whose ripple increment and saturation logic take most of the 4.0 ns period, so a faster clk or a wider counter would need a different structure. Its slack moves by a few tens of picoseconds from one placement to the next. If the slack turns negative after a change of the RTL, read the paths in `build/flow/timing_slow.log`.

## Verification

### Testbench

`make cal-bench` verilates `rtl/geosyn_cal.sv` with `benches/cal_bench/cal_bench.cpp`, runs every case and ends with `failures = N`. Sign-off runs it as the bench `cal_bench`.

Each case sets the sum of each code. The ring places the edges of a code at floor(n 3T/sum) femtoseconds after an anchor at its first edge, so every 3 T interval holds exactly that many edges and a sum can be set on 47, 48 or 49. Sums are at least 13, so that the last edges of a window reach both counters before the read.

A reference model of the search, written from this note and not from the RTL, gives the trial codes, repeats, final code and the kept code's sum, or no closure when a needed count never reads 24. A count reads 0 when the bench's ring is stopped at its read. From the model the testbench predicts every change of trim, window, park, cal_done, fast, fast_out, en and div_run up to 36 T after closure, the checks after closure included, or over 20 counts of a run that never closes. A run can be cut short by a second reset, a ring that stops after closure, or a loss of ref. The bench then requires that no output changes between the disturbance and the parking instant, that every output is at its parked value from then until the next release, and that the next run matches the model from its own release. The parking instant is the disturbance itself for a reset, the restart rise for a stopped ring, and the 35th recorded clk rise after ref's last rise for a loss of ref. The release after a loss of ref is the third clk rise after ref's first rise on return. Each signal that differs counts as one failed check, as do a first window outside 4.5 to 5.5 T after an rst_n release and an output that leaves its reset value while rst_n is low. Nothing is random.

cal_fail is cleared by rst_n alone, so it is checked over the whole case instead of run by run. The model judges every count of every run, the checks after closure included, at the ref rise 5 T after its code was set, counts the counts below 24 in a row and clears the count at rst_n low. At each closure it sets or clears the band failure from the kept sum, and it takes cal_fail only once every verdict of a ref rise is in. Any difference from the model's changes of cal_fail counts as one failed check. A case can move the ring to a second set of sums at its second reset or at a ring stop after closure, so that a band failure can be followed by a good band. A partial count is modelled as the running share of its window times the sum, which can be one edge low, so the cases that start a ring inside a window keep more than one edge away from 24.

| Group | Cases | Checked |
|---|---|---|
| Boundaries | Clocks that ignore trim at sums of 47, 48 and 49. Code 4 at 47, 48 and 49. Codes 2, 3 and 4 at 48, 47 and 46. Code 7 at 48. Code 0 at 47 | A sum of 48 keeps its bit, 47 clears it |
| Ties | Third and fourth sums of 50 and 46, and of 49 and 47, with the fourth code above and below the third | A tie goes to the higher code |
| Band ends | Every code too fast (sums 100 to 86, every sum 126, every sum 160), every code too slow (46 to 25) | Codes 7 and 0, counters stopped at 63, a band failure for the fast ones |
| Late rings | Ring stopped for 1, 4, 5, 6 and 30 counts. Sums of 24 on every code | Repeats without limit, then the normal search |
| Dead and slow rings | No ring. Sums of 13 and 23 on every code. Sums of 20 at codes 6 and 7, with and without a ring stopped for 2 counts | No closure over 20 counts, park high and the same code retried |
| Ring stopping during the search | Stopped at the second count for 3 counts, at the fourth count for 1, at the third count for good | The stopped counts repeated with their code, or no closure |
| Ring stopping after closure | Before the second check, running again at once. Before the third check, running again after 3 counts. Before the sixth check (normal gear), for good | Parking at the restart rise with the code held, then a new calibration from 3'b100 |
| Reset | A second reset in the second window, during the repeats, 0.1 T before closure, in the fast gear, and with no ring | The run up to the reset, the reset values, and a whole second run |
| Lost ref | Lost high for 10 T and low for 4 T in the normal gear, for 20 T in the fast gear, in the third count, and before the first count | Parking at the 35th clk rise with the code held, nothing before it, and a whole new calibration once ref is back |
| Fast unit | A reset 0.1 T after fast_out rises and 0.6 T before it falls. ref lost 2 T before fast_out rises and just after it. A restart 0.5 T after fast_out rises, with the ring running again at once or after 2 counts | fast_out from 4 T after en to the fall of fast, low from the parking instant on |
| Fail flag | A ring that starts after 7 and after 8 stopped counts, or 0.5 T and 1.7 T into the ninth count. A ring stopped after closure that runs again after 6 or 7 counts, or never (in the fast gear and in the normal gear). A reset while cal_fail is high, with a ring after it and with none | cal_fail at the eighth count below 24 in a row, across a restart, and low at the first count of 24 or more or at rst_n low |
| Band failure | Fixed clocks at 100 MHz and 135 MHz (sums 31 and 42). Fixed clocks at 43, 44, 52 and 53. Code 0 kept at 43 and 44, code 7 at 52 and 53. Ties of 52 and 44, and of 53 and 43, keeping code 5. A band failure followed by rst_n, with the same clock and with a good band, and a good band followed by rst_n and a band failure. A band failure followed by a stop after closure, with the same band, with a good band after 2 and 10 stopped counts, and stopped for good. A good band followed by a stop and a band failure. A band failure followed by a loss of ref | cal_fail at closure for a kept sum below 44 or above 52, held through a restart and a loss of ref, cleared by rst_n or by a closure within 44 to 52 |
| Sweep | 146 linear bands, the sum falling by 1, 2, 3, 4 or 6 a code, from 44 at code 0 upward | Every code and boundary reached by a monotonic band |

Every case above also checks cal_fail, which rises in the dead-ring, slow-ring and stopped-for-good cases and in the ring stopped for 30 counts. It also rises at closure wherever the kept sum lies outside 44 to 52, which includes the slow ring at 24 and the late rings on a band ending at 53. The sweep keeps every code within 44 to 52, so it never raises cal_fail. The testbench does not reach the depth of the window synchronisers, a ring that stops inside a window, a lost ref with a stopped ring, nor a gap in ref too short to be seen.

### Reset test

`make cal-reset` runs `benches/cal_reset/cal_reset.sv` with the RTL in Icarus (`iverilog -g2012`), and sign-off runs it as the bench `cal_reset`. Nothing is initialised. Six copies share ref, each through its own gate, with a ring running, stopped low, stopped high, starting 2 T after the release, running with ref gated off from 40 T to 48 T after the release, and running but stopped from 30 T to 45 T after the release. rst_n is X until 3 T + 1.7 ns, then low for 8 T, high for 80 T, low for 5 T and high for 80 T. Every output bit is sampled every 0.5 ns from the first assertion, and `unknown_outputs` counts each bit found X or Z, once per copy and per stage, so it is at most 198. The test also prints how often cal_done fell and cal_fail rose after the first release (cal_done once for the copies with the lost ref and the stopped ring, cal_fail once for the copies without a ring), whether the copies without a ring stayed parked, and whether they raised cal_fail.

### Results

| Command | Figure | Wall time |
|---|---|---|
| `make cal-bench` | failures = 0, 228 cases, none failed | 6.5 s from an empty build folder |
| `signoff sim signoff/geosyn.toml cal_bench --corner tt --samples 0` | failures = 0 | Seconds |
| `make cal-reset` | unknown_outputs = 0 | 3 s |
| `signoff sim signoff/geosyn.toml cal_reset --corner tt --samples 0` | unknown_outputs = 0 | Seconds |
| The bench on the RTL with the planted tie fault applied | failures = 90, 59 of 228 cases failed | Not timed |
| The bench on the logic before the band failure (`git show HEAD:rtl/geosyn_cal.sv`) | failures = 22, 22 of 228 cases failed | Not timed |
| The bench on a copy with the band limits at 43 and 53 | failures = 8, 8 cases failed | Not timed |
| The bench on a copy that judges the band by the third count alone | failures = 21, 21 cases failed | Not timed |
| The bench on a copy with band_fail cleared by the reset pipe | failures = 5, 5 cases failed | Not timed |
| The bench on a copy of the RTL with fast_out rising one ref fall early (seventh instead of eighth) | failures = 210, 199 cases failed | Not timed |
| The bench on a copy with fast_out falling one ref period after fast | failures = 200, 198 cases failed | Not timed, run while fast_out rose at the fourth ref fall |
| The bench on a copy with cal_fail at the seventh stopped count | failures = 18, 18 cases failed | Not timed, run while fast_out rose at the fourth ref fall |
| The bench on a copy with cal_fail kept high through a running count | failures = 5, 5 cases failed | Not timed, run while fast_out rose at the fourth ref fall |
| The bench on a copy with cal_fail cleared by the reset pipe | failures = 3, 3 cases failed | Not timed, run while fast_out rose at the fourth ref fall |
| `make cal-bench` in a copy with the previous logic, which took a fifth low count as it was (earlier bench of 190 cases) | failures = 329, 190 cases failed | 6 s |

Each copy was verilated by hand with the bench from its own edited RTL in a separate build folder, and none of the edits is in the project. The copies with fast_out or the ring failure changed were run with the earlier bench of 207 cases, and the previous logic with one of 190. The planted fault (`tests/faults/cal_tie_lower.patch`) sends a tie to the lower code. Its 90 failed checks are all on trim: at closure, at the first count after a restart, and in the code held while parked. The logic before the band failure fails every case that closes outside 44 to 52, each in one check on cal_fail. The copy with the wider limits fails only the cases at 43 and 53, and the copy that clears band_fail with the reset pipe fails only the cases with a restart or a loss of ref after a band failure. The copy that clears cal_fail with the reset pipe fails only the three cases whose run of stopped counts crosses a restart (the ring stopped after closure for 7 counts or for good). The previous logic fails every case, because its windows stop at closure. Beyond that it fails each dead-ring and lost-ref case in 6 to 14 checks. In the reset test the copies without a ring end parked at code 3'b100 with cal_done low and cal_fail high, and the other four end closed at code 7 with cal_fail low.

The whole loop was run once at tt with this logic and the pump that takes fast_out (`signoff sim signoff/geosyn.toml loop --corner tt --samples 0`, schematics). It picks code 4, closes 1.252 us after rst_n and locks at 2.281 us, with vctrl from 0.878 to 0.977 V after closure. The loop bench does not save cal_fail or fast_out, so the same composed deck was run again by hand in plain ngspice with both saved. There fast_out rises 231.5 ns and falls 848.8 ns after closure, and cal_fail stays below 5 nV for the whole 5 us run, so no false failure is flagged in a locked loop. The other corners were not run.

## Design failures

| Failing case | Cause | Fix |
|---|---|---|
| Dead ring: `cal_dead_ring` at tt with the previous logic gave cal_done_high = 1, park_low = 1, en and fast high, code 0 after 8 windows. The bench's no-ring cases closed the same way | After four repeats a low sum was taken as it was, so sums of 0 cleared every bit and the search closed at code 0 | A count below 24 is repeated without limit, so closure needs four counts of 24 or more |
| Lost ref after closure: every lost-ref case of the bench kept cal_done high with the previous logic | Nothing clocked by clk watched ref, and the ref domain cannot act without ref | A watchdog on clk clears the reset pipe after 32 clk rises with no ref rise |
| Ring stopped after closure left cal_done high | Nothing counted after closure | The counts go on after closure, and a sum below 24 restarts the sequence |
| First cut of the two fixes above returned trim to 3'b100 at a loss of ref, so a ring still running jumped to code 4 while parked | code was reset by the pipe with the rest of the sequence | code is reset by rst_n alone, holds through a restart and is set to 3'b100 at the first count |
| Dead ring: `cal_dead_ring` kept cal_done low and park high, the same outputs as a calibration in progress | No output told a ring that never runs from one that is still being counted | cal_fail rises at the eighth count below 24 in a row and falls at the next running count |
| Band failure: with clk fixed at 100 MHz or 135 MHz on every code the search closed at code 0, cal_done rose at 1.242 us and cal_fail stayed low | When no code reaches 155.52 MHz the search keeps an end code, and nothing judged the kept sum | band_fail is set at closure for a kept sum below 44 or above 52 and drives cal_fail with ring_fail |
| The vctrl rows after closure missed at ff_cold and in one ss_hot sample while the vctrl unit joined after an RC delay in the pump | The first compared error reaches half a VCO period plus the residual over one reference period, and twice Ip on the small capacitor turns it into a step beyond the window | fast_out lets the vctrl unit join at the fourth ref fall after en, counted by the logic instead of by an RC delay in the pump |

## Problems met

- Bridge ports are vectors, so a bridge for each pin failed with "Missing [, an array connection was expected". One bridge for all inputs and one for all outputs fixed it.
- vlnggen names the library after the first `.v` source, so it wrote `.so` for `.sv` sources. The Makefile renames it.
- With absolute source paths the library changed with the checkout folder. The build now uses relative paths, and builds from two folders (one with no HOME and CXXFLAGS=-O3) gave byte-identical libraries.
- Verilator's two-state model saw no edge on a reset low from time zero, so trim read 3'b000 until the first ref edge. `--x-initial-edge` fixed it.
- `signoff sim` does not replace `$ROOT` in a cell listed in `[library] cells`, so listing cal_logic there failed with "d_cosim failed to load simulation binary $ROOT/build/cosim/cal_logic.so". The deck now includes it.
- ngspice has no `round()` in measure expressions. The bench uses `floor(x + 0.5)`.
- The first `cal_dead_ring` run after the RTL change used the library built before it, because `make cosim` had not been run, and it showed the old behaviour. Run `make cosim` after every change of rtl/.
- The first cut of the band check kept the third sum and chose between the two sums with a 7-bit multiplexer. It routed with one met3 spacing violation between the wire from the cal_fail pin and a VDD via stack of the met4 strap at the right edge of the core. Storing the third count's verdict instead changed the netlist and its placement, and the route came out clean. The violation depends on where a pin lands next to those via stacks, so if route_violations is not 0 after a change, read `build/flow/reports/sky130hd/geosyn_cal/base/5_route_drc.rpt`.
