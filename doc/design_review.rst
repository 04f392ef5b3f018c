Design review
=============

The plan was read for failures before the first circuit was drawn. The table
keeps each finding with the case that breaks it, its fix, and the test or run
that shows the fix. The figures of the plan column come from phase-domain and
timing calculations, not from transistors. The status column gives what the
project's own runs show today, with the run that made each figure.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Phase margin below 50 degrees: the specification's working point
       (CH = C/12) gives 39 degrees at typical, and the first plan
       (R 58 kohm, C 7 pF) 45 to 48 degrees at the worst corner with the
       sampling delay, 0.1 pF of wiring and the V2I pole.
     - Serious
     - R 45 kohm, C 15 pF, CH 0.25 pF, 60 degrees nominal and 54 at the
       worst combination. Ko is taken through the replica loop and the model
       carries the V2I pole.
     - ``model.phase_margin_deg`` at every corner.
     - Met: 56.3 (ff_hot) to 60.9 degrees (ss_cold) from block runs at the
       five corners, in the CI run of commit c460691. The planted fault
       with R at half its value is caught by this row.
   * - 2
     - Lock budget did not close: counts of 5.5 to 6 T and a lock counted at
       the start of its 10 cycles gave 3.1 to 3.6 us at ff_cold.
     - Serious
     - Counts of at most 4.5 T, lock counted at the end of its 10 cycles, and
       a fast gear (4 Ip, R/2) for 16 cycles after closure.
     - ``loop.lock_time_us`` at every corner and over mismatch, with
       ``cal_end_us`` beside it.
     - Lock time 1.92 us at tt and at most 2.54 us over the five corners, 2.74 us at worst over the mismatch samples at ss_cold and ss_hot, against 3 us; ``cal_end_us`` 1.25 us. From ``signoff run signoff/geosyn.toml`` in the CI run of commit a082dc5 (schematic). The fast gear keeps its open case 11.
   * - 3
     - The V2I input cannot reach the bottom of the window: at ss_cold,
       1.62 V the window starts at 0.56 V, below a plain nfet's threshold.
     - Serious
     - Low-threshold input that conducts over the whole window.
     - ``trim.span_margin_pct`` at ss over 10 samples, with Ko at both
       window ends.
     - Low-threshold input with a 100 kohm res_high_po degeneration. Span margin 4.39 to 11.0% over the 10 samples at ss_cold and ss_hot, from ``signoff run signoff/geosyn.toml`` in the CI run of commit a082dc5 (schematic). Ko at the window ends is 51 to 96 MHz/V and misses the 80 MHz/V top at ff_cold and ff_hot (rows ``ko_low_end`` and ``ko_high_end``, pending).
   * - 4
     - Count grain and ties: one synchroniser for both counters made the sum
       always even (grain 4.2%), and the residual reached 8.1%.
     - Serious
     - A synchroniser on each counter's own clk edge (grain 2.1%), ties to
       the higher code.
     - The logic's own bench (codes at boundaries and ties), and the loop's
       lock time at the slow corners over mismatch.
     - Built in ``rtl/geosyn_cal.sv``. The Verilator testbench
       (``cal_bench``) runs sums of 47, 48 and 49 and four ties with no
       failure in the CI run of commit c460691, and the planted fault that
       sends a tie to the lower code is caught there.
   * - 5
     - Hand-over at closure: the divider's first output came on VCO edge 1 or
       4 instead of 8, and a 25 ns down pulse pulled vctrl towards ground.
     - Serious
     - div_run rises on a falling clk edge, the divider's reset state gives
       its first rise on the 8th clk rise, and en rises at the ref falling
       edge.
     - ``divider`` bench prints ``first_edge``; ``loop`` prints
       ``first_error_ns``.
     - ``first_edge`` and ``first_edge_restart`` are 8 at every corner (rows ``divider_first_edge`` and ``divider_first_edge_restart``). In the loop the first compared error is -3.0 to +4.4 ns over the corners and samples of the CI run, because the divider releases up to one VCO period after closure, see case 11.
   * - 6
     - The ring does not start by itself in a noiseless simulator, and an
       unguarded first count reads a stopped ring.
     - Serious
     - One named device makes the ring asymmetric, and a count below 24
       repeats, at most four times.
     - ``startup.vco_start_ns`` at every corner, and a late-start case of
       the logic.
     - ``XCstart`` (about 9 fF on node a) makes the ring asymmetric. ``vco_start_ns`` is at most 4.5 ns over the five corners, from ``signoff run signoff/geosyn.toml`` in the CI run of commit a082dc5 (schematic). The repeat of a count below 24 was shown with a late clk in a hand run of ``benches/cal_cosim.sp`` only.
   * - 7
     - Park not settled at the first count: a 10 kohm Thevenin source through
       a transmission gate left vctrl 71 to 145 mV low.
     - Minor
     - A 2.5 kohm divider onto vcap, on only while park, time constant at
       most 60 ns with C.
     - ``loop`` prints ``park_error_mv``.
     - 2.5 kohm Thevenin divider, time constant 40 to 44 ns with C in hand runs. ``park_error_mv`` is 3.9 mV at tt and 36.6 mV at ss_cold (loop runs of ``signoff sim`` at each corner); the ss_cold figure is the largest vctrl excursion during calibration, which includes the trim steps, and is not yet broken down.
   * - 8
     - Ripple budget over 8 mV: 80 ps of pump offset and 0.5 fC of switch
       charge gave 10.2 mV at ff.
     - Serious
     - Net charge at most 1.2 fC a cycle: skew at most 20 ps, mismatch at
       most 3%, switch charge at most 0.3 fC.
     - ``loop.ripple_mv`` at every corner and over mismatch; the ``pump``
       bench prints skew and charge.
     - Ripple 1.87 to 7.17 mV over the five corners and at most 6.66 mV over the four loop samples, against 8 mV, from ``signoff run signoff/geosyn.toml`` in the CI run of commit 3097c51 (VCO extracted). The samples do not bound the spread (finding 58). The pump's own skew (57 to 355 ps) and charge (0.30 to 1.64 fC) still miss the budget's 20 ps and 0.3 fC (rows ``pump_skew`` and ``pump_charge``, pending).
   * - 9
     - Static phase error budget left out the pump offset and the settling
       tail, and summed to 174 ps at ss_hot.
     - Serious
     - Pump offset at most 30 ps, input skew at most 50 ps, and a 5 us run so
       that the last 20 cycles lie well past lock.
     - ``loop.phase_error_ps`` at every corner and over mismatch.
     - Static phase error 15.5 to 55.1 ps over the five corners and at most 100.2 ps over mismatch, against 150 ps, from ``signoff run signoff/geosyn.toml`` in the CI run of commit a082dc5 (schematic). Judged on the schematic until the extracted VCO exists.
   * - 10
     - CI time: ngspice's TMAX defaults to TSTEP, about 14 minutes a loop run.
     - Serious
     - Explicit TMAX on every transient, two mismatch samples at each slow
       corner.
     - Each bench's time, recorded in ``doc/bench_times.md``.
     - TMAX 40 ps in ``benches/loop.sp``; one loop run at tt takes 6 minutes 52 seconds on one thread (``signoff sim`` at tt, alone on the machine). The times of the CI run are in ``doc/bench_times.md``.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 11
     - The fast gear's proportional kick leaves the pump's and the V2I's
       range. At 1.62 V, with a first error of 3.1 ns, 80 uA into 22.5 kohm
       and 0.35 pF moves vctrl by about 0.59 V, and the divider's release on
       a clk edge can add half a VCO period. The linear lock figure then no
       longer holds.
     - Serious
     - To be chosen: fast-gear current, R and CH that keep vctrl in range at
       the worst first error, checked by the transistor loop at forced
       residuals of +6% and -6%.
     - ``loop`` at every corner (``first_error_ns`` and the vctrl excursion
       after closure), and forced-residual loop runs.
     - Closed by the integral fast gear (findings 24 to 27): in the CI run of commit bfb6011 vctrl stays within 0.70 to 1.08 V after closure at every corner and sample, inside the window. Before it, the transistor loop showed the case: in the CI run vctrl leaves the window after closure at ff_hot (down to 0.34 V), ff_cold (up to 1.37 V), ss_cold (1.31 V) and one ss_hot sample (1.33 V), and every run still locks within 2.74 us. Before the pump's leakage fix, ff_hot started from -7.0 ns and fell to 0.16 V.
   * - 12
     - The first count can include the VCO's start-up. With rst_n at 250 ns
       and a ring reaching 90% of its frequency at 400 ns, a first window at
       327 ns reads about 25, above the repeat threshold, and clears the
       trim MSB wrongly.
     - Serious
     - The first window opens no earlier than 4 T after rst_n rises (a wait
       of three whole ref cycles after the synchroniser), the ring must be
       within 1% of its frequency by then, and the wait is counted in the
       lock budget.
     - The goal ``cal_cosim.first_window_ns`` at least 205.76 ns, at every
       corner, and ``startup.vco_start_ns``.
     - Fixed in ``rtl/geosyn_cal.sv``: the first window opens 4.5 to 5.5 T after rst_n, and calibration takes 24 to 25 T (1.25 us), which the lock times above include. Row ``first_window_after_reset`` holds 238.8 ns at every corner. The ring is running 4.5 ns after the ramp at the latest (``vco_start_ns``), so it is settled long before the first window, though the 1% settling itself is not measured by a bench.

Findings on the first transistor loop
-------------------------------------

The first whole loop on transistors was read again with its waveforms and
run at crossings of the ranges. Findings 13 to 18 come from that reading.
The status column gives the CI run of commit bfb6011 on a clean clone, with
the drawn and extracted VCO core, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 13
     - The band has no spare code. At VDD/2 code 3 ran from 119.6 MHz at
       ss_cold to 208.7 MHz at ff_hot, 1.74:1 against a trim range of
       1.61:1, so every slow run picked code 0 and every fast run code 7,
       and drawn wiring would push the slow corners off the band.
     - Serious
     - Ring node capacitance from inverted lvt nfet gates in place of MIM,
       a V2I sense current that cancels the sheet resistance of the sense
       resistor, a 2 um trim unit, and gate capacitors of W = L = 3 um sized
       on the drawn core, whose wiring adds about 30 fF a node.
     - ``trim.code`` and ``loop.code`` from 1 to 6 at every corner and
       sample, ``trim.span_margin_pct`` at least 5% at every corner.
     - The calibration picks code 3 or 4 at the five corners, in the trim
       bench and in the loop, and codes 2 to 6 over the twenty trim samples.
       The span margin is 6.8 to 9.3% at the corners and at least 5.29% in
       every sample. The band does not hold at two crossings (finding 19).
   * - 14
     - The fast gear's first kick leaves the pump's and the V2I's range
       (case 11 on transistors).
     - Serious
     - The gear stays as planned. The loop bench counts the clk rises in
       every feedback period after closure and prints the vctrl range and
       the slowest clk period, and a forced-residual bench loads the ring so
       that 155.52 MHz lies halfway between two codes.
     - ``loop.divider_miscounts`` at 0 at every corner and sample,
       ``loop_forced`` at tt and ss_cold.
     - Fixed with finding 15's fast gear: each pulse now kicks CH with Ip
       alone. After closure vctrl stays inside the window at every corner
       and sample (0.70 to 1.08 V), the slowest clk period after closure is
       150.0 MHz, and no feedback period misses a count. The forced runs
       lock in 2.54 us (tt) and 2.33 us (ss_cold).
   * - 15
     - The gear change restarts the lock count: the divided period moved by
       about 55 ps at the fall of fast.
     - Serious
     - Half-size dummies on the loop filter's gear switch (its channel
       charge fell from 12 fC to 0.1 fC in a hand run). Fast units gated by
       up or dn and fast, behind gear switches, so the gear change adds
       under 1 fC. Fast units that see up and dn delayed by 1.6 reset
       pulses (a period-2 cycle near the delay at tt, reverted). Last, the
       fast units drive vcap through a second pump output and R is never
       switched, so the fast gear raises only the integral gain and the
       proportional correction does not change when fast falls.
     - ``loop.gear_step_ps`` within 51 ps at every corner and sample,
       ``pump.gear_charge_fc`` at most 1 fC.
     - Open at one corner. The step is -47.3 ps at tt, 10.4 ps at ss_cold,
       -47.9 ps at ff_cold, 19.5 ps at ff_hot, -19.5 to 32.7 ps over the
       four samples, and 59.8 ps at ss_hot, where the phase moves to the
       normal gear's in-phase offset. The slowest ss_cold sample locks in
       2.74 us (3.46 us with the plan's gear). The fast gear's damping is
       lower (finding 24).
   * - 16
     - Pump skew and net charge over budget (44 to 277 ps and 0.26 to
       1.48 fC).
     - Serious
     - Four attempts, recorded in the pump notes.
     - ``pump`` rows at every corner.
     - Open. Best 44 to 277 ps and 0.22 to 1.53 fC, with the ripple and
       static phase error rows still met.
   * - 17
     - Ko and the V2I pole outside the loop's design range (Ko 96 MHz/V at
       ff_hot, pole 19 MHz at ss_hot).
     - Serious
     - A translinear cell scales the control share with the sense current,
       so Ko follows the swing. Five attempts on the pole are recorded in
       the VCO notes.
     - ``trim`` and ``replica`` rows at every corner.
     - Ko 48.7 to 65.0 MHz/V at the five corners, rows met. The pole is
       22.0 MHz at ff_hot and 30.2 MHz at ss_hot, row pending.
   * - 18
     - The fast gear's margin is below the normal gear's.
     - Serious
     - The normal gear carries the specification's row. The fast gear's
       margin is printed beside it.
     - The model bench.
     - The model prints 26.8 (ff_hot) to 38.6 degrees (ss_cold, ss_hot)
       in the fast gear, against 56.3 to 60.9 in the normal gear, in the
       CI run of commit c460691.

Findings on the repairs
-----------------------

A reviewer who had only the specification, the plan and the change above
read it for faults and ran hand simulations of the blocks at corners and
crossings. Findings 19 to 23 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 19
     - The band is too fast with fast transistors at 85 C and 1.62 V: in
       the reviewer's hand runs code 7 at VDD/2 - 0.25 V gave 161.9 MHz
       with nominal passives and 175.9 MHz with low ones. The V2I's sink
       follows the supply, so the cancellation holds only where ff comes
       with 1.98 V.
     - Serious
     - Not fixed in this change. A swing reference that follows neither
       the supply nor the passives, or a wider trim, is needed.
     - ``make crossings``, trim at ff_hot_low_supply and
       ss_cold_low_passives.
     - Open, listed as ``band_crossings``. On the drawn core the crossing
       run picks code 7 at 179.6 MHz with a span margin of -4.1% at
       ff_hot_low_supply, and code 7 with 2.3% at ss_cold_low_passives.
   * - 20
     - The V2I pole is 24.8 MHz at ff_hot.
     - Minor
     - As finding 17.
     - ``replica.v2i_pole_mhz``.
     - Open, row ``v2i_pole`` pending.
   * - 21
     - The fast gear's up and down currents differ by 6.4% at ss_cold
       (69.6 and 74.2 uA), and both fall short of 80 uA.
     - Minor
     - Not changed. The mismatch acts only during the 16 fast cycles.
     - ``pump.fast_up_ua`` and ``pump.fast_down_ua``.
     - Open. The pump bench gives 68.8 and 71.5 uA at ss_cold.
   * - 22
     - The forced-residual bench does not reach the worst first kick: its
       residual is about 3.5% against a worst of half a step and one count,
       and the wait for the falling clk edge adds up to a VCO period.
     - Minor
     - Not changed. A case with the farther code picked and the longest
       wait is not built.
     - ``loop_forced``.
     - Open, listed in ``signoff/pending`` as ``fast_gear_worst_kick``.
   * - 23
     - Two comments understated the corner spread: the gate capacitors'
       oxide moves 3.7%, and the 2 um MIM unit about 20%.
     - Minor
     - Comments corrected.
     - None.
     - Fixed.

Findings on the integral fast gear
----------------------------------

The last fix of finding 15 changes the fast gear of the plan, so a second
reviewer, who had only the specification, the plan and that change, read it
for faults with a behavioural loop model and DC runs of the pump. Findings
24 to 27 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 24
     - With 4 Ip on C and Ip through R the fast gear's damping halves
       (0.53 at typical, 0.36 at the worst tolerance corner) and its phase
       margin falls to 32 and 23 degrees. In the reviewer's behavioural
       model 59 of 144 tolerance cases (Ko 45 to 80 MHz/V, R and C at their
       extremes, residual of 6% and first error of 6 ns) lock later than
       3 us, against 9 of 144 with the plan's gear.
     - Serious
     - Proposed: one fast unit on vctrl and four on vcap (two units more a
       side), which the model gives 0 of 144 over 3 us and at worst
       2.79 us.
     - ``loop.lock_time_us`` at every corner and sample, the forced
       residual runs, and the model's lock failures in 1,000 draws.
     - Open, listed as ``fast_gear_damping``. The transistor loop meets
       the lock rows at the corners and samples of the CI run, whose
       residuals reach 3% and first errors 3.9 ns, short of the model's
       worst. The project's own model (CI run of commit c460691) gives one
       lock later than 3 us in 1,000 draws at tt, ss_cold and ss_hot each,
       and a what-if with one fast unit on vctrl none (model notes).
   * - 25
     - The fast units give 2.5 to 2.7 Ip instead of 3 Ip, and their up and
       down currents differ by 9% at ss_cold (49.3 and 54.3 uA in a DC run
       with boost swept over the window).
     - Minor
     - Widen the fast unit switches so that their drop matches the
       replica's, and judge the boost output's match in the pump bench.
     - A DC sweep of the fast units at ss_cold and ff_hot.
     - Open, as finding 21.
   * - 26
     - With a 6 ns first error vctrl still leaves the window by about
       0.15 V in the behavioural model, because Ip R and the move of vcap
       add up.
     - Minor
     - Judge the fast gear on the lock time with the V2I's real gain, and
       print vctrl's excursion.
     - ``loop.vctrl_low_v`` and ``loop.vctrl_high_v``.
     - The loop prints both. In the transistor runs vctrl stayed inside
       the window after closure.
   * - 27
     - The nfet ``XMgdm`` that cancels the gear switch's extra 0.9 fC was
       sized for vctrl. On vcap the same charge moves the frequency by
       about 50 ppm only.
     - Minor
     - Remove it or state its purpose.
     - None.
     - Kept, because it holds the pump bench's gear-change charge under
       1 fC at every corner.

Findings on the loop over the operating range
---------------------------------------------

The drawn VCO, the model and the logic were read again with the loop run at
crossings of the specification's ranges, and the transmitter plan and the
operating-range repairs by one more reviewer. Findings 28 to 41 are those
readings. The status column gives the CI run of commit cabde52 on a clean
clone (``signoff/geosyn.toml``, ``signoff/crossings.toml`` and
``signoff/vco.toml``), unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 28
     - The band follows the supply: with vctrl held the ring moved by
       -166 MHz/V at ff, 1.62 V, 85 C with low passives, where code 7 was
       picked with a residual of 15.7% and lock came at 3.41 us.
     - Serious
     - The V2I's fixed share, swing reference and corner sink, and the tails
       of d2s, are mirrored from ibias. vctrl is still compared with an
       internal VDD/2, so the park lands on the zero point at every supply.
     - ``pushing.supply_shift_pct`` within 4% at every corner and crossing,
       ``pushing_mhz_v`` printed; the loop at ``ff_hot_low_supply``.
     - Met: the band moves 1.42 to 2.73% over the supply at every corner and crossing, and the loop locks at ff_hot_low_supply in 2.13 us.
   * - 29
     - The sheet-resistance cancellation did not cancel: at ss, 1.62 V,
       -40 C with low passives code 7 was picked with 2.3% of span.
     - Serious
     - The sink is degenerated and biased from ibias, and the sense mirror
       has the cell tail's length and drain voltage.
     - ``trim`` code 1 to 6 and span at least 5% at every corner, crossing
       and sample.
     - Met at every corner and crossing (codes 2 to 6, span at least 5.56%). One ss_cold trim sample picks code 0, pending as ``trim_code_mismatch``.
   * - 30
     - V2I tails left saturation at ss, 1.62 V, -40 C and at the fast
       crossing (-76 to -11 mV).
     - Serious
     - Room for the tails, with each comment stating its measured
       operating point.
     - ``replica`` and ``trim`` at the crossings, Ko at both window ends.
     - Tails at least 54 mV over vdsat at the slow and fast 1.62 V crossings (VCO notes). Ko is 96.6 and 39.1 MHz/V at two crossings, pending.
   * - 31
     - The fast gear had 26.8 to 38.6 degrees, and the model's draws locked
       late.
     - Serious
     - One fast unit onto vctrl beside three onto vcap: the proportional
       gain doubles with the integral gain, so the damping holds.
     - ``model.fast_phase_margin_deg`` (stretch, 45 degrees),
       ``model.lock_failures`` at every corner and crossing, the loop and
       forced-residual lock rows.
     - The model gives 26.0 to 38.9 degrees in the fast gear at the corners (12.9 at ff_hot_low_supply) and no late draw at any corner or crossing. Every loop run locks within 2.54 us.
   * - 32
     - Lock was taken from the first 10 good cycles, so a later slip passed
       unseen.
     - Serious
     - Lock time is the end of the first 10 cycles of the run that stays
       locked to the end.
     - pytest ``test_lock_that_slips_counts_from_the_last_run`` on a
       waveform that locks, loses lock and locks again.
     - Fixed, the case passes.
   * - 33
     - The first kick after closure was unbounded: a first compared error of
       about 6.3 ns moves vctrl by about 0.3 V.
     - Serious
     - The divider starts on the first falling clk edge after closure and
       its first output comes on the 8th rise, so the first error lies
       within half a VCO period plus the residual over one reference
       period. The forced-residual runs move the reference so that the
       divider starts at the worst point of that range.
     - ``loop_forced`` at tt, ss_cold and ss_hot with ``first_error_ns``,
       ``vctrl_low_v`` and ``vctrl_high_v``.
     - Fixed. The fast unit onto vctrl joins at the eighth compare, counted
       by the logic's ``fast_out``, so the first compares run on Ip alone.
       ff_cold, ss_cold and its samples, ff_hot_low_supply and the three
       forced runs stay in the window (loop notes, First compares after
       closure).
   * - 34
     - Calibration reported success with a dead ring, and a reference lost
       after lock was not seen.
     - Serious
     - A count below 24 repeats without limit and the loop never closes on
       it. After closure the counts go on, and a stopped ring or a lost
       reference parks the loop again with cal_done low.
     - The logic's testbench (dead and late rings, lost reference), the
       reset test, and the co-simulated ``cal_dead_ring`` rows.
     - Fixed. The testbench's 192 cases and the reset test pass, and the dead-ring rows hold at every corner.
   * - 35
     - The pump's up stack ran out of headroom at the top of the window at
       ff, 1.62 V, 85 C.
     - Serious
     - Up sources of W/L 32 at L = 0.35 and cascodes of W/L 60, and a
       larger cascode bias drop.
     - An operating point of the pump at the two 1.62 V crossings (pump
       notes), ``pump.mismatch_pct`` at the crossings.
     - Met for the main up stack (0.049 V over vdsat at worst). The fast cascode stays 0.089 V short at ff, 1.62 V, 85 C, traded for the gear-change charge (pump notes).
   * - 36
     - Duty cycle over mismatch was not judged.
     - Serious
     - A row on the short ``vco`` bench over ten samples at each slow
       corner.
     - ``vco.duty_pct`` over 10 samples at ss_cold and ss_hot.
     - Met by the twenty samples run, 47.7 to 54.9% in the CI run of commit
       3097c51, which do not bound the spread (finding 58).
   * - 37
     - Loads were missing at the block boundaries.
     - Minor
     - Estimated wire on outp, outn, vcn, vcp and the trim lines, and the
       routed logic's input nets on ref, clk and rst_n at the co-simulation's
       bridges.
     - The loop at every corner.
     - In ``ip/geosyn.spice``, ``ip/cal_logic.spice`` and the block
       benches of the VCO.
   * - 38
     - The model typed in what the runs measure, spread Ko by 10% and
       accepted any resistor noise ratio.
     - Minor
     - The model reads the enable and the end of the fast gear from the
       co-simulated logic, spreads Ko by 15%, Ip by the pump's measured
       mismatch, adds the park offset, and fails a noise ratio outside 0.8
       to 1.25.
     - The model's tests with those figures missing or out of range.
     - Fixed, the tests pass.
   * - 39
     - A fast gear with 45 degrees missed 3 us at ss, and more current onto
       vctrl threw it out of the window.
     - Serious
     - As finding 31, judged by the lock transient.
     - Lock and vctrl rows at every corner, sample and crossing.
     - As finding 31.
   * - 40
     - The CPU budget did not fit: about 14 runs of loop length.
     - Serious
     - A loop run at tt within about 9 minutes of one thread, and CI's
       total recorded beside each bench's time.
     - ``doc/bench_times.md`` from the CI run.
     - The whole ``make test`` took 34.9 minutes, over the 30 aimed for. A loop run at tt takes about 7 minutes of one thread.
   * - 41
     - A V2I zero point taken from the bias moves the park off it by 5.5 to
       8.2% over the supply.
     - Serious
     - The zero point stays ratiometric with the park (finding 28).
     - ``pushing`` and ``trim`` at every corner and crossing.
     - As finding 28.

Findings on the operating-range change
--------------------------------------

The change above alters the architecture (the V2I and d2s on the bias, a
fast gear with a unit on vctrl, a calibration that retries and restarts), so
one reviewer who had only the specification, the plan and the change read it
for faults, with DC and start-up runs of the blocks, runs of the logic in
Icarus and a time-step loop calculation. Findings 42 to 46 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 42
     - A ring that starts inside a count window leaves a partial sum above
       24, which the search takes as a slow code: a ring dead until 800 ns
       read 44 and the search closed on code 4 where code 6 was right, a
       residual of 14%.
     - Serious
     - The first count of 24 or more after a count below 24 is repeated.
     - The logic's testbench, late rings starting 1 T and 2.5 T into a
       window.
     - Fixed. Both cases pass, and fail on the logic before the fix.
   * - 43
     - The fast gear's margin is below 45 degrees at every point of the
       tolerances (39.1 nominal, 25.4 at Ko 80 MHz/V with R and C high).
     - Minor
     - Print the margin and judge the gear by its lock transient. A gear of
       0.5 Ip more on vctrl and 1.5 Ip on vcap gives 46.8 degrees nominal,
       with its lock time not run.
     - ``model.fast_phase_margin_deg`` (stretch) and the lock rows.
     - Open: 26.0 to 38.9 degrees at the corners and 12.9 at ff_hot_low_supply, printed as a stretch row.
   * - 44
     - The first kick on vctrl doubles to about 0.6 V with 2 Ip on CH at a
       6.3 ns first error.
     - Minor
     - Hold the vctrl unit off for the first compares.
     - The forced-residual runs at the worst divider start, vctrl rows.
     - Fixed. The unit joins at the eighth ref fall after en, counted by the
       logic instead of an RC delay in the pump.
   * - 45
     - The fast units' switches are narrower than the main one for each
       20 uA, so at ss, 1.62 V, -40 C with low passives boost gets 49.6 uA
       up and 55.2 uA down against 60 uA.
     - Minor
     - Main-width switches for every unit, or a replica of the units.
     - ``pump.fast_up_ua`` and ``pump.fast_down_ua``.
     - Open, listed as ``fast_units_match``. Wider unit switches once raised
       the fast current at ff_cold above 80 uA (pump notes).
   * - 46
     - A ring that never runs is not told apart from a calibration in
       progress: cal_done stays low and park high.
     - Minor
     - A fail output after about eight stopped counts.
     - The logic's testbench (dead ring, rings starting after 7 and 8
       stopped counts, reset while flagged), the reset test and the rows
       ``dead_ring_flagged``, ``dead_ring_flag_count`` and
       ``running_ring_not_flagged``.
     - Fixed. ``cal_fail`` rises after eight stopped counts in a row, a port
       of the logic and the top cell.

Findings on the loop's dynamics over the operating range
--------------------------------------------------------

The netlists were read again with DC and operating-point runs of the V2I,
ring, d2s and pump at the five corners and four crossings, and with the loop
at points of the ranges that CI does not run. Findings 47 to 53 are that
reading's. The gain cell and the counted join of the fast unit change the
architecture, so one reviewer who had only the specification, the plan and
the change read it for faults, with operating points, trim, replica and
start-up runs at the corners and crossings and runs of the logic in Icarus.
Findings 54 to 57 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 47
     - The loop gain Ip·Ko·R/2πN spread from 0.96 to 1.45 times its tt
       value. Ko reached 96.6 MHz/V at ff_hot_low_supply, where the normal
       gear had 44.8 degrees, because the gain cell divided the control by
       currents of (VDD/2 − Vgs)/R that follow the supply and the threshold.
     - Serious
     - The gain cell subtracts the reference branch's current from the
       control side, and takes its divisor from a pedestal of the bias over
       its own resistor, with a share of the tail taken off the diodes.
     - ``trim`` Ko rows at every corner and crossing, ``model`` phase margin
       at every corner and crossing.
     - Fixed for Ko: 49.2 to 76.0 MHz/V at both window ends at every corner
       and crossing, and the normal gear keeps 54.8 degrees or more at every
       corner and crossing (CI run of commit 3097c51). Ko·R still spreads by about -23 to +19% of tt, since Ko now
       hardly follows R, and the V2I pole (finding 53) limits the margin.
   * - 48
     - One of twenty trim samples picked code 0 at ss_cold. The fixed share
       came from small mirrors (4 um² against the bias diode).
     - Serious
     - Larger fixed-share mirrors. The cascode on ``XMfo`` was not built,
       because ``XMfo`` has only 161 mV above vdsat at ff_hot_low_supply.
     - ``trim_code_mismatch`` over twenty samples.
     - Fixed: codes from 1 over the twenty samples, span margin at least
       4.9% (CI run of commit 3097c51).
   * - 49
     - The first compares after closure threw vctrl out of its window
       (1.255 V at ff_cold, 0.526 V at ff_hot_low_supply), since twice Ip
       landed on CH at first errors of up to about 6 ns.
     - Serious
     - The fast unit onto vctrl joins at the eighth compare, counted by the
       logic's ``fast_out``. Routing the main unit onto ``boost`` for the
       first compares was not built, because a time-step model showed the
       phase error growing under the integral path alone (loop notes).
     - vctrl rows after closure at every corner, sample and crossing, and
       the forced runs at the worst divider start.
     - Fixed in part: vctrl stays in the window at every corner, crossing
       and forced run aimed at the worst divider start, but reaches 1.096 V
       against 1.06 V in one ss_hot sample with a residual of -4.1% (CI run
       of commit 3097c51), pending.
   * - 50
     - Ip is not held: the up current runs 19.9 to 24.6 uA over the corners
       and 7.6% one sigma over ss_cold samples.
     - Serious
     - A reference chain of large, long devices at the output's vds.
     - None yet.
     - Open, not built.
   * - 51
     - The ring's swing falls to 0.2 V at the fast, hot corners, and its
       noise sets the jitter estimate (76.3 ps rms at ff_hot).
     - Serious
     - Regular-threshold loads or a swing set from a reference.
     - ``model.jitter_ps_rms`` (stretch), the swing printed by the model's
       block runs.
     - Open, not built.
   * - 52
     - The ripple row has 6% margin at ss_cold, and reaches 13.7 mV at a
       process point outside the corners, because the pump's up and down
       paths are matched at tt only (skew 57 to 355 ps).
     - Serious
     - Match the paths over process (steered sources with the dump node
       held by a buffer).
     - ``pump_skew``, ``pump_charge``, ripple at every corner, sample and
       crossing.
     - Open, ``pump_skew`` and ``pump_charge`` pending.
   * - 53
     - The V2I pole row passed on an artifact: the bench ran two AC sources
       in one analysis, and read 30.6 MHz at ff_hot where the closed copy
       alone gives 13.2 MHz.
     - Serious
     - Each transfer in a run of its own.
     - ``replica.v2i_pole_mhz`` against the model's ``v2i_pole`` block run.
     - Bench fixed. The row now reads 23.0 MHz at ff_hot against 30 (CI)
       and is pending, with about 20 MHz at ff_hot_low_supply.
   * - 54
     - cal_fail covered only a stopped ring. A ring that runs but that no
       code brings to 155.52 MHz (135 MHz on every code, 42 counts) closed
       with cal_done high and cal_fail low.
     - Serious
     - cal_fail also rises when the kept code's sum lies more than 4 counts
       from 48, held until rst_n or a closure within the band.
     - The logic's testbench (100 and 135 MHz rings, sums of 43, 44, 52 and
       53), the row ``band_failure_flagged``.
     - Fixed.
   * - 55
     - The gain-cell mirrors ``XMcd`` to ``XMro`` at 4/1 carry the pedestal
       at about 0.4 V of overdrive. At ff_hot_low_supply ``XMco`` had -57 mV
       over vdsat at the top of the window, and Ko fell 15 to 17% from
       1.98 to 1.62 V.
     - Minor
     - The mirrors at 12/1.
     - ``trim`` Ko rows at the crossings, ``replica`` margin and pole.
     - Fixed: 40 mV over vdsat there in the review's run.
   * - 56
     - Comments in the pump and the co-simulation bench gave the join as
       after four compares and at 4.5 T.
     - Minor
     - Both say the eighth ref fall after en, 8.5 T after closure.
     - None.
     - Fixed.
   * - 57
     - The pending row on the crossings' phase margin still blamed Ko of
       96.6 MHz/V, while the trim bench gave 52.7 and 58.4 MHz/V.
     - Minor
     - Read the model again at the crossings.
     - ``model`` at the crossings.
     - Fixed: the row passes at every crossing and left the list.
   * - 58
     - The README and the datasheet gave the duty-cycle and ripple samples as
       bounds over mismatch, and other draws at ss_hot and ss_cold fail those
       rows.
     - Minor
     - Each row says that its samples are not a bound.
     - None.
     - Fixed.
