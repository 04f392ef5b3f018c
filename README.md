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

Every figure below comes from the CI run of commit c460691 on a clean clone with an empty HOME (`HOME= CI=true bash .ci/run`, which ends `SIGNOFF OPEN` for `signoff/geosyn.toml`, every failure being in `signoff/pending`, and `SIGNOFF PASS` for `signoff/vco.toml`). The VCO core is the drawn layout, extracted by Magic (capacitance only), in every bench and block run that holds it. Every other block is its schematic with estimated wire loads. The loop runs at the five corners of the specification and in two fixed-seed mismatch samples at each slow corner, and the trim bench in ten samples at each slow corner. The loop model (`geosyn.model`) takes its figures from block benches at the same corner. The worst case and its corner are given. The [datasheet](doc/datasheet.md) has every row at every corner.

| Row | Limit | Worst | Where | tt | Status |
|---|---|---|---|---|---|
| Lock time after reset release | at most 3 us | 2.79 us | ff_cold | 2.54 us | met |
| Lock time over mismatch | at most 3 us | 2.74 us | ss_cold, both samples | | met |
| Static phase error (extracted VCO) | at most 150 ps | 58.8 ps | ss_cold | 21.1 ps | met |
| Static phase error over mismatch | at most 150 ps | 61.0 ps | ss_cold, sample 1 | | met |
| Control ripple | at most 8 mV | 6.27 mV | ff_hot | 3.32 mV | met |
| Control ripple over mismatch | at most 8 mV | 3.96 mV | ss_cold, sample 1 | | met |
| Duty cycle of clk_out (extracted VCO) | 45 to 55% | 50.66% | ss_cold | 50.41% | met |
| Duty cycle of the drawn core alone, eight codes | 45 to 55% | 51.64% | ss_cold | 50.71% | met (`signoff/vco.toml`) |
| Frequency error at lock | at most 1000 ppm | 20.9 ppm | ss_cold | 17.5 ppm | met |
| Power | at most 3 mW at tt | | | 1.00 mW | met |
| Trim span margin, 10 samples | at least 0% | 5.29% | ss_hot, sample 10 | | met |
| Loop phase margin (model) | at least 50 degrees | 56.3 degrees | ff_hot | 59.7 degrees | met |
| Model lock time against transistors | at most 20% | | | 4.0% | met |
| Replica loop phase margin | at least 45 degrees | 48.0 degrees | ff_cold | 51.6 degrees | met |
| VCO start after the supply ramp | at most 200 ns | 6.1 ns | ff_cold | 4.8 ns | met |
| Calibration logic testbench (Verilator) | no failure | 0 | | | met |
| Calibration logic reset test (Icarus) | no unknown output | 0 | | | met |
| Calibration logic flow, slow and fast corners, 5% derate | no negative slack, no violation | setup 0.103 ns, hold 0.123 ns, 0 violations | | | met |
| Jitter generation, estimate from `.noise` (stretch) | at most 64 ps rms | 59.6 ps | ff_hot | 33.7 ps | met |
| Lock failures in 1,000 model draws at 1.62 V (stretch) | none | 1 | ss_cold and ss_hot | 1 | missed |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules with no error, matches its schematic in LVS, and is 66.9 by 88.0 um (5,888 um²). Its picture, made by `layout/picture.py`, is below, and `doc/notes/layout.md` describes it.

![Drawn VCO core](doc/vco_layout.png)

The design's own rows are in `signoff/geosyn.toml`. In the same run the calibration picks code 3 or 4 at every corner and codes 2 to 6 over the twenty trim samples, with a span margin of 6.8 to 9.3% at the five corners. Ko at the picked code is 48.7 to 65.0 MHz/V. After closure vctrl stays inside the window VDD/2 ± 0.25 V at every corner and sample, and no feedback period misses a count. The forced-residual runs lock in 2.54 us (tt) and 2.33 us (ss_cold). Four of the design's own rows are missed and listed in `signoff/pending` with their best figures and attempts: the pump's skew (43.9 to 276.9 ps against 20 ps) and net charge (0.22 to 1.53 fC against 0.3 fC), the V2I pole at ff_hot (22.0 MHz against 30 MHz), and the step of the divided period at the fall of fast at ss_hot (59.8 ps against 51 ps). The fast gear's phase margin is 26.8 to 38.6 degrees in the model, which is behind the model's lock failures (`doc/notes/model.md`). The band also misses at two crossings of the ranges outside the five corners (`doc/notes/crossings.md`). The loop's hand-over figures in the same run, one row for each run (the window is VDD/2 ± 0.25 V, so 0.65 to 1.15 V at tt, 0.56 to 1.06 V at the slow corners and 0.74 to 1.24 V at the fast ones):

| Run | Code | Residual (%) | vctrl after closure (V) | Step at the fall of fast (ps) | Lock time (us) |
|---|---|---|---|---|---|
| tt | 4 | 1.74 | 0.79 to 0.93 | -47.3 | 2.54 |
| ss_cold | 3 | 0.62 | 0.74 to 0.81 | 10.4 | 2.23 |
| ss_cold, sample 1 | 3 | -3.04 | 0.80 to 1.01 | 32.7 | 2.74 |
| ss_cold, sample 2 | 2 | -1.08 | 0.81 to 0.95 | -19.5 | 2.74 |
| ss_hot | 4 | -0.81 | 0.70 to 0.88 | 59.8 | 2.64 |
| ss_hot, sample 1 | 3 | 1.21 | 0.70 to 0.81 | 5.9 | 2.33 |
| ss_hot, sample 2 | 3 | -1.02 | 0.82 to 0.90 | 13.2 | 2.38 |
| ff_cold | 4 | 1.31 | 0.88 to 1.08 | -47.9 | 2.79 |
| ff_hot | 3 | -0.10 | 0.96 to 1.02 | 19.5 | 2.38 |

The lock transient at tt from the same run is below. The [datasheet](doc/datasheet.md) also has the tuning curves, the loop gain of both gears and the phase-noise estimate.

![Lock transient at tt](doc/lock_tt.png)

Each bench's run time in that CI run is in `doc/bench_times.md`. The CI run took 22 minutes on 8 cores, and a loop run took 6 to 8 minutes of wall time with eight runs sharing the machine.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | One supply for every block |
| ref | input | CMOS, 19.44 MHz | Reference, driven through 50 ohm with 200 ps edges |
| ibias | input | 20 uA into the pin | Bias current, sunk by a diode-connected nfet |
| rst_n | input | CMOS | Low holds the park and restarts calibration |
| clk_out | output | CMOS, 155.52 MHz | Transmit clock, for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| cal_done | output | CMOS | High once the loop is closed on a running ring. Low while the ring does not run, and falls when the reference is lost or the ring stops, which parks the loop and restarts calibration |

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
