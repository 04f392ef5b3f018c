# Geosyn

Geosyn is a charge-pump PLL clock multiplier, hard IP in SKY130 for an STM-1 line-card transmitter. It multiplies a 19.44 MHz reference by 8 to a locked 155.52 MHz transmit clock on the 1.8 V devices, from one supply of 1.62 to 1.98 V over -40 to 85 C. At power-up it trims its own VCO band: a park holds the control node at VDD/2 while a successive search counts VCO edges against the reference and picks the trim code nearest 155.52 MHz, and the loop then closes in a fast gear that falls back to the normal loop after 16 reference cycles.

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

Every figure below comes from the CI run of commit cabde52 on a clean clone with an empty HOME (`HOME= CI=true bash .ci/run`). The VCO core is the drawn layout, extracted by Magic (capacitance only), in every bench and block run that holds it, and every other block is its schematic with estimated wire loads. `signoff/vco.toml` ended SIGNOFF PASS. `signoff/geosyn.toml` and `signoff/crossings.toml` ended SIGNOFF FAIL, because three rows of the pending list named rows that passed and seven design misses were not on it yet. Commit e16225b puts the pending list in line with that run, and changes no circuit, bench or limit, so the same fixed-seed simulations should end SIGNOFF OPEN. That was not checked: the run was not repeated after it. The [datasheet](doc/datasheet.md) has every row at every corner and crossing.

| Row | Limit | Worst | Where | tt | Status |
|---|---|---|---|---|---|
| Lock time after reset release | at most 3 us | 2.43 us | ss_cold | 2.23 us | met |
| Lock time over mismatch | at most 3 us | 2.54 us | ss_cold, sample 1 | | met |
| Lock time at the crossings | at most 3 us | 2.38 us | ss_cold_low_passives | | met |
| Static phase error (extracted VCO) | at most 150 ps | 57.5 ps | ff_hot | 33.4 ps | met |
| Control ripple | at most 8 mV | 7.53 mV | ss_cold | 1.87 mV | met |
| Duty cycle of clk_out (extracted VCO) | 45 to 55% | 50.87% | ss_hot | 50.42% | met |
| Duty cycle of the drawn core and d2s, ten samples | 45 to 55% | 53.61% | ss_hot, sample 7 | | met |
| Power | at most 3 mW at tt | | | 1.31 mW | met |
| Trim span margin, 10 samples | at least 0% | 6.44% | ss_hot, sample 6 | | met |
| Band shift over 1.62 to 1.98 V | at most 4% | 2.73% | ff_hot | 1.49% | met |
| Loop phase margin (model) | at least 50 degrees | 52.1 degrees | ff_hot | 58.9 degrees | met; 44.8 at ff_hot_low_supply, missed |
| Model lock time against transistors | at most 20% | | | 5.3% | met |
| Replica loop phase margin | at least 45 degrees | 51.3 degrees | ss_cold_low_passives | 63.5 degrees | met |
| VCO start after the supply ramp | at most 200 ns | 32.3 ns | ff_hot_low_supply | 4.3 ns | met |
| Calibration logic flow, slow and fast corners | no negative slack | setup 0.058 ns, hold 0.143 ns | | | met |
| Jitter generation, estimate from `.noise` (stretch) | at most 64 ps rms | 76.3 ps | ff_hot | 36.6 ps | missed |
| Lock failures in 1,000 model draws (stretch) | none | 0 | every corner and crossing | 0 | met |
| Fast gear phase margin (model, stretch) | at least 45 degrees | 12.9 degrees | ff_hot_low_supply | 38.7 degrees | missed |

The design's own rows and their misses are in `signoff/geosyn.toml`, `signoff/crossings.toml` and `signoff/pending`: the pump's skew and charge, one ss_cold trim sample at code 0, the step at the fall of fast at ss_cold (-56.3 ps and 62.0 ps in one sample, against 51.4 ps), vctrl after closure up to 35 mV outside VDD/2 ± 0.25 V at ff_cold, one ss_hot sample and the fast crossing at 1.62 V, and Ko outside 45 to 80 MHz/V at two crossings. The hand-over of every loop run of the same CI run, written by `python3 -m geosyn.handover` (the margins are the model's at the run's corner):

| Configuration | Run | Code | Residual (%) | vctrl after closure (V) | Gear step (ps) | Lock (us) | Ripple (mV) | Normal gear (deg) | Fast gear (deg) |
|---|---|---|---|---|---|---|---|---|---|
| geosyn | ff_cold | 6 | -0.55 | 0.97 to 1.26 | -9.9 | 2.43 | 2.20 | 57.1 | 38.9 |
| geosyn | ff_hot | 3 | 1.38 | 0.84 to 1.04 | 7.9 | 2.18 | 5.97 | 52.1 | 26.0 |
| geosyn | ss_cold | 2 | 1.73 | 0.71 to 0.89 | -56.3 | 2.43 | 7.53 | 58.0 | 36.5 |
| geosyn | ss_cold, sample 1 | 2 | -1.83 | 0.76 to 0.95 | 62.0 | 2.54 | 5.91 | 58.0 | 36.5 |
| geosyn | ss_cold, sample 2 | 3 | -2.01 | 0.81 to 1.04 | 10.6 | 2.33 | 5.40 | 58.0 | 36.5 |
| geosyn | ss_hot | 3 | 0.45 | 0.81 to 0.86 | -11.2 | 2.07 | 4.81 | 56.4 | 33.5 |
| geosyn | ss_hot, sample 1 | 3 | -0.31 | 0.75 to 0.89 | 42.5 | 2.38 | 3.49 | 56.4 | 33.5 |
| geosyn | ss_hot, sample 2 | 2 | 3.40 | 0.55 to 0.85 | -34.0 | 2.13 | 3.73 | 56.4 | 33.5 |
| geosyn | tt | 4 | 0.54 | 0.88 to 1.01 | -8.6 | 2.23 | 1.87 | 58.9 | 38.7 |
| geosyn | ss_cold_ref_delay_1.82e-09, forced residual | 2 | -2.52 | 0.81 to 1.02 | 45.2 | 2.49 | 6.85 | 58.0 | 36.5 |
| geosyn | ss_hot_ref_delay_4.3e-09, forced residual | 2 | 1.21 | 0.76 to 0.85 | -13.3 | 2.13 | 5.04 | 56.4 | 33.5 |
| geosyn | tt_ref_delay_3e-09, forced residual | 3 | 1.54 | 0.83 to 0.94 | -6.5 | 2.18 | 1.85 | 58.9 | 38.7 |
| crossings | ff_hot_low_supply | 2 | 1.90 | 0.53 to 0.86 | 12.0 | 2.13 | 5.24 | 44.8 | 12.9 |
| crossings | ss_cold_low_passives | 5 | -1.65 | 0.77 to 0.95 | -10.9 | 2.38 | 6.76 | 56.7 | 37.2 |

The loop runs at the five corners, in two fixed-seed mismatch samples at each slow corner, in three forced-residual runs with the divider started near its worst point, and at the two crossings where the band missed before. `doc/bench_times.md` has each bench's time in that run. The whole `make test` took 34.9 minutes on 8 cores, over the 30 minutes aimed for, and a loop run at tt takes about 7 minutes of one thread.

![Lock transient at tt](doc/lock_tt.png)

The lock plot and the layout picture come from earlier runs (commit c460691 and `make layout-picture`), before the changes of the pump and the V2I.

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
