# Geosyn

Geosyn is a charge-pump PLL clock multiplier, hard IP in SKY130 for an STM-1 line-card transmitter. It multiplies a 19.44 MHz reference by 8 to a locked 155.52 MHz transmit clock on the 1.8 V devices, from one supply of 1.62 to 1.98 V over -40 to 85 C. At power-up it trims its own VCO band: a park holds the control node at VDD/2 while a successive search counts VCO edges against the reference and picks the trim code nearest 155.52 MHz, and the loop then closes in a fast gear that falls back to the normal loop after 16 reference cycles. In that gear the pump's unit onto the control node joins only at the eighth compare, so the first compares after closure, whose error is set by the ring's phase at closure, run on Ip alone. The output cal_fail reports a ring that does not run, or that no code brings within about one code step of 155.52 MHz.

```
            en            fast                                        trim[2:0]
             |              |                                            |
 ref -->+----v+ up,dn +-----v----+ vctrl +--------+ vcn,vcp +-----------v---+ outp,outn +-----+  clk
        | PFD +------>| CP > LF  +------>|  V2I   +-------->| VCO, 3 stages +---------->| D2S +--+--> clk_out
        +--^--+       | R, C, CH |       |replica |         | + trim banks  |           +-----+  |
           | fb       +----^-----+       +--------+         +---------------+                    |
           |               | park to VDD/2                                                       |
       +---+--+  div_run +-+-----------------+                                                   |
       |  /8  |<---------+ calibration logic |<-- ref, rst_n                                     |
       | TSPC |          +---------^---------+                                                   |
       +---^--+                    | clk                                                         |
           +-----------------------+-------------------------------------------------------------+
```

## Results

Every figure below comes from the CI run of commit 3097c51 on a clean clone with an empty HOME (`HOME= CI=true bash .ci/run`). The VCO core is the drawn layout, extracted by Magic (capacitance only), in every bench and block run that holds it, and every other block is its schematic with estimated wire loads. `signoff/vco.toml` and `signoff/crossings.toml` ended SIGNOFF PASS. `signoff/geosyn.toml` ended SIGNOFF FAIL on one row not yet on the pending list, the highest vctrl after closure in one ss_hot mismatch sample. Commit f2690da adds that row to `signoff/pending` and changes no circuit, bench or limit. Its own CI run on a clean clone with an empty HOME ended SIGNOFF OPEN for `signoff/geosyn.toml`, with every failure pending and the same figures, and SIGNOFF PASS for the other two, in 31.3 minutes. The [datasheet](doc/datasheet.md) has every row at every corner and crossing.

| Row | Limit | Worst | Where | tt | Status |
|---|---|---|---|---|---|
| Lock time after reset release | at most 3 us | 2.38 us | ff_hot | 2.33 us | met |
| Lock time over mismatch | at most 3 us | 2.49 us | ss_hot, sample 1 | | met |
| Lock time at the crossings | at most 3 us | 2.49 us | ss_cold_low_passives | | met |
| Static phase error (extracted VCO) | at most 150 ps | 57.6 ps | ff_hot | 34.8 ps | met |
| Control ripple | at most 8 mV | 7.17 mV | ss_cold | 1.87 mV | met |
| Duty cycle of clk_out (extracted VCO) | 45 to 55% | 50.87% | ss_hot | 50.43% | met |
| Duty cycle of the drawn core and d2s, ten samples at each slow corner | 45 to 55% | 54.90% | ss_hot, sample 9 | | met by the samples run, not a bound (mismatch can take it above 55%, and a draw at ss_hot other than those run fails the row) |
| Power | at most 3 mW at tt | | | 1.45 mW | met |
| Trim span margin, 10 samples | at least 0% | 4.94% | ss_cold and ss_hot samples | | met |
| Trim code over 20 samples | 1 to 6 | 1 | ss_cold and ss_hot samples | | met |
| Ko at both window ends, corners and crossings | 45 to 80 MHz/V | 49.2 and 76.0 MHz/V | ss_hot, ff_cold | 58.5 and 66.8 MHz/V | met |
| Band shift over 1.62 to 1.98 V | at most 4% | 2.58% | ff_hot_low_supply | 1.76% | met |
| Loop phase margin (model) | at least 50 degrees | 54.8 degrees | ff_hot | 58.3 degrees | met, and 55.5 to 57.6 at the crossings |
| Model lock time against transistors | at most 20% | | | 4.8% | met |
| Replica loop phase margin | at least 45 degrees | 49.3 degrees | ss_cold_low_passives | 58.5 degrees | met |
| V2I pole, one AC source a run | at least 30 MHz | 23.0 MHz | ff_hot | 47.8 MHz | missed |
| VCO start after the supply ramp | at most 200 ns | 16.5 ns | ff_hot_low_supply | 2.3 ns | met |
| Highest vctrl after closure, slow-corner samples | at most 1.06 V | 1.096 V | ss_hot, sample 1 | | missed |
| Calibration logic flow, slow and fast corners | no negative slack | setup 0.112 ns, hold 0.114 ns | | | met |
| Jitter generation, estimate from `.noise` (stretch) | at most 64 ps rms | 70.5 ps | ff_hot | 35.0 ps | missed |
| Lock failures in 1,000 model draws (stretch) | none | 2 | ss_cold_low_passives | 0 | missed at one crossing |
| Fast gear phase margin (model, stretch) | at least 45 degrees | 30.5 degrees | ff_hot_high_passives | 37.1 degrees | missed |

The design's own rows and their misses are in `signoff/geosyn.toml`, `signoff/crossings.toml` and `signoff/pending`: the pump's skew and charge, the V2I pole, and the vctrl row of one ss_hot sample, whose code leaves a residual of -4.1%. The hand-over of every loop run of the same CI run, written by `python3 -m geosyn.handover` (the margins are the model's at the run's corner):

| Configuration | Run | Code | Residual (%) | vctrl after closure (V) | Gear step (ps) | Lock (us) | Ripple (mV) | Normal gear (deg) | Fast gear (deg) |
|---|---|---|---|---|---|---|---|---|---|
| geosyn | ff_cold | 6 | -0.07 | 0.93 to 1.05 | -20.5 | 2.33 | 2.26 | 57.1 | 36.2 |
| geosyn | ff_hot | 4 | 1.92 | 0.84 to 1.04 | -1.5 | 2.38 | 5.97 | 54.8 | 30.9 |
| geosyn | ss_cold | 2 | 1.36 | 0.75 to 0.83 | 4.9 | 2.33 | 7.17 | 57.9 | 36.3 |
| geosyn | ss_cold, sample 1 | 1 | -1.33 | 0.81 to 0.98 | -28.5 | 2.23 | 6.41 | 57.9 | 36.3 |
| geosyn | ss_cold, sample 2 | 2 | 0.12 | 0.70 to 0.87 | 2.9 | 2.38 | 6.66 | 57.9 | 36.3 |
| geosyn | ss_hot | 3 | 0.53 | 0.81 to 0.85 | -5.4 | 1.92 | 4.81 | 58.8 | 37.8 |
| geosyn | ss_hot, sample 1 | 2 | -4.06 | 0.82 to 1.10 | -36.0 | 2.49 | 3.66 | 58.8 | 37.8 |
| geosyn | ss_hot, sample 2 | 3 | -0.73 | 0.81 to 0.91 | -26.9 | 2.33 | 4.32 | 58.8 | 37.8 |
| geosyn | tt | 4 | 0.97 | 0.87 to 0.94 | -4.6 | 2.33 | 1.87 | 58.3 | 37.1 |
| geosyn | ss_cold_ref_delay_2.62e-09, forced residual | 2 | -3.00 | 0.81 to 1.02 | -39.3 | 2.33 | 7.24 | 57.9 | 36.3 |
| geosyn | ss_hot_ref_delay_7.1e-09, forced residual | 2 | 1.29 | 0.68 to 0.85 | 20.3 | 2.39 | 4.70 | 58.8 | 37.8 |
| geosyn | tt_ref_delay_5.3e-09, forced residual | 3 | 2.11 | 0.74 to 0.94 | 17.0 | 2.44 | 1.85 | 58.3 | 37.1 |
| crossings | ff_hot_low_supply | 4 | -0.78 | 0.81 to 0.90 | -24.0 | 2.33 | 4.84 | 55.6 | 33.7 |
| crossings | ss_cold_low_passives | 4 | 1.63 | 0.66 to 0.84 | 18.4 | 2.49 | 6.93 | 56.6 | 38.5 |

The loop runs at the five corners, in two fixed-seed mismatch samples at each slow corner, in three forced-residual runs with the reference moved so that the divider starts at its worst point, and at the two crossings where the band missed before. The fast unit onto vctrl joins at the eighth compare, so the gear step stays within -36.0 to 20.3 ps in every run. `doc/bench_times.md` has each bench's time in that run. The whole `make test` took 32.2 minutes on 8 cores, over the 30 minutes aimed for, and a loop run at tt took 8.1 minutes on the machine with other runs beside it (`make loop` on commit d2dfb9b, before the V2I change).

![Lock transient at tt](doc/lock_tt.png)

The lock plot comes from the tt loop run of the same CI run. The layout picture, from `make layout-picture`, is unchanged by the present layout script.

![Drawn VCO core](doc/vco_layout.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | One supply for every block |
| ref | input | CMOS, 19.44 MHz | Reference, driven through 50 ohm with 200 ps edges |
| ibias | input | 20 uA into the pin | Bias current, sunk by a diode-connected nfet |
| rst_n | input | CMOS | Low holds the park and restarts calibration |
| clk_out | output | CMOS, 155.52 MHz | Transmit clock, for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| cal_done | output | CMOS | High once the loop is closed on a running ring. Low while the ring does not run, and falls when the reference is lost or the ring stops, which parks the loop and restarts calibration |
| cal_fail | output | CMOS | High once eight counts in a row have found the ring stopped. It falls at the next count that finds the ring running, or when rst_n is low |

## Getting started

You need the machine's SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (with Yosys, OpenROAD and OpenSTA), and the `signoff` command, which the project needs for its sign-off. The set-up of everything else (Debian and Python packages) is in `.ci/run`.

Run the whole loop at typical and plot its lock transient (vctrl, phase error and chosen code) to `doc/lock_tt.png`:

```
python3 -m pip install -r requirements.txt && make loop
```

Pass the tests (pytest on the measurements, then `signoff run` on every configuration in `signoff/`). This is the command that `.ci/run` calls after it has installed the Debian and Python packages:

```
python3 -m pip install -r requirements.txt && make test
```

`make layout` draws the VCO core into `build/layout/vco.gds` from `layout/vco.tcl`, and every target that simulates builds it first. `make layout-picture` remakes `doc/vco_layout.png`. `make curves` runs the tuning bench at tt, ss_cold and ff_hot and the loop model at tt, and remakes the datasheet's plots. `make cal-bench`, `make cal-reset` and `make flow` run the calibration logic's testbench, reset test and OpenROAD flow alone. After a sign-off run, `python3 -m geosyn.datasheet signoff/geosyn.toml build/signoff/geosyn/spec/values.csv doc/datasheet.md "RUN"` writes its figures into the datasheet's results table.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. The CI prints that list at the end of every run.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, with the reason for each size beside its device |
| `rtl/` | Calibration logic in SystemVerilog, co-simulated through d_cosim and Verilator |
| `flow/` | OpenROAD flow script, configuration and constraints of the calibration logic |
| `benches/` | ngspice testbenches, run by `signoff` at each corner, the crossing corners, the block benches of the loop model (`benches/model/`), and the logic's testbench and reset test (`benches/cal_bench/`, `benches/cal_reset/`) |
| `layout/` | Magic script of the drawn VCO core and the script of its picture |
| `geosyn/` | Python measurements (`geosyn.measure`), bench post scripts, the loop model (`geosyn.model`) with its block runs (`geosyn.blocks` through `geosyn.spice`) and agreement bench (`geosyn.agreement`), and the scripts of the plots and the datasheet's table |
| `signoff/` | Sign-off configurations of the whole loop and of the drawn VCO, the specification's limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes (one a block, the layout, the model and the crossings), bench times and plots |

## Reference

Chai, Kim and Song, "Design of a 155.52 Mbps CMOS Data Transmitter" (in Korean), Journal of the Institute of Electronics Engineers of Korea, vol. 33-B, no. 3, 1996. Section II.1 gives the loop transfer that Geosyn's loop filter follows.
