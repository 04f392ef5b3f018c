# Geosyn clock multiplier

Geosyn is a charge-pump PLL that multiplies a 19.44 MHz reference by 8 to a locked 155.52 MHz clock, for the transmitter of an STM-1 line card. It is hard IP on the SKY130 1.8 V devices, supplied from one rail of 1.62 to 1.98 V over -40 to 85 C. At power-up it trims its own VCO band, so you need no trim value, no external loop component and no start-up sequence beyond a reset.

The loop is a type-II charge-pump PLL with a three-stage differential ring VCO, replica-biased through a V2I converter. Each ring node carries a 3-bit switched capacitor bank. While rst_n is low and during calibration, a park divider holds the control node at VDD/2. After rst_n rises, the calibration logic counts VCO edges over three reference periods for four trial codes, keeps the code nearest 155.52 MHz and closes the loop in a fast gear, which falls back to the normal loop 16 reference cycles later.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | One supply for every block |
| ref | input | CMOS, 19.44 MHz | Reference |
| ibias | input | 20 uA into the pin | Bias current, sunk by a diode-connected nfet at about 0.6 V |
| rst_n | input | CMOS | Low holds the park and restarts calibration |
| clk_out | output | CMOS, 155.52 MHz | Transmit clock |
| cal_done | output | CMOS | High once the loop is closed |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V, ramped from 0 V in 200 ns or more slowly |
| Temperature | -40 to 85 C |
| Reference | 19.44 MHz, driven through 50 ohm with 200 ps edges |
| Bias | 20 uA into ibias |
| clk_out load | One sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| Reset | rst_n low until the supply and reference are up, then high |

## Start-up and calibration

Hold rst_n low while the supply ramps. After rst_n rises, the sequence below runs on the reference (T = 51.44 ns) and ends with cal_done high. The times come from the co-simulated logic (`cal_cosim`) and the calibration logic's notes.

| Step | Time after rst_n rises |
|---|---|
| Release taken through two flops on ref | 1 to 2 T |
| First count window opens (3 T long) | 4.5 to 5.5 T |
| Four counts, one every 5 T, successive search then the neighbour | |
| Closure: park off, final trim, cal_done high | 24 to 25 T (1.235 to 1.286 us) |
| Divider released at the next falling clk edge, detector enabled half a period later | |
| Fast gear ends | 16.5 T after closure |
| Lock (frequency within 0.1% and phase within 1 ns for 10 cycles) | within 3 us, see the table below |

A count whose sum is below 24 (a ring that has not started) is repeated with the same code, at most four times in the whole calibration, and each repeat adds 5 T. Of the two codes that bracket 155.52 MHz the nearer one is kept, a tie going to the higher code. You can restart the calibration at any time by pulling rst_n low for at least one reference period.

## Performance

Every figure below comes from one `signoff run signoff/geosyn.toml`, named above the table. "Transistors, VCO extracted" means the whole circuit on transistors with the drawn VCO core extracted by Magic (capacitance only) and every other block as its schematic with estimated wire loads. "Model from block runs" means `geosyn.model` fed by block benches at the same corner. A blank corner is one that the row does not run at. Mismatch rows run fixed-seed samples at the slow corners. A row marked stretch gates nothing.

<!-- results begin -->
<!-- results end -->

## Curves

The tuning curves of the eight codes at tt and the two extreme corners, from `make curves` (the `tuning` bench, transistors with the VCO extracted). The grey band is the control window VDD/2 ± 0.25 V, and the dashed line is 155.52 MHz.

![Tuning curves](tuning.png)

The lock transient at tt from `make loop` (transistors, VCO extracted): control voltage, phase error of each compared edge and the trim code.

![Lock transient at tt](lock_tt.png)

The loop gain of both gears at tt, from the model with the block figures of `make curves`.

![Loop gain](loop_gain.png)

The output phase noise at tt by source, an estimate from `.noise` of the delay cell, the pump and the loop resistor shaped by the model's loop. The band of the jitter figure is shaded.

![Phase noise](phase_noise.png)

The drawn VCO core (66.9 by 88.0 um), from `make layout-picture`.

![Drawn VCO core](vco_layout.png)

## Calibration logic

The logic is `rtl/geosyn_cal.sv`, about 310 sky130_fd_sc_hd cells (3,810 um² of cells on a 100 by 100 um die in the flow). It runs on ref and on the VCO clock, which its flow constrains at 250 MHz, so it covers every code the calibration tries. Its testbench, reset test and flow are in the table above.

## Limitations

The items below are open in `signoff/pending`, each with its best figure:

- The pump's switching skew (44 to 277 ps) and net charge (0.22 to 1.53 fC) miss the design's own budgets of 20 ps and 0.3 fC at some corners. Ripple and static phase error still meet the specification at every corner.
- The V2I's pole is 22 MHz at ff_hot, below the design's own 30 MHz. The model's phase margin includes it.
- The step of the divided period at the end of the fast gear is 59.8 ps at ss_hot, above the 51 ps of the lock test, so the lock count can restart there. The lock rows still pass.
- The fast gear's phase margin is 27 to 39 degrees, and the model's 1,000 draws give one lock later than 3 us at tt, ss_cold and ss_hot.
- At two crossings of the ranges outside the five corners (fast transistors at 85 C and 1.62 V, slow at -40 C with low passives) the calibration picks code 7 and the band has little or no margin.
- Jitter is an estimate from `.noise`, since ngspice has no periodic noise analysis.
