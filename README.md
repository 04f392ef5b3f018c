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

Every figure below is from the schematic (no layout is drawn yet), from the CI run of commit a082dc5 (`signoff run signoff/geosyn.toml`, the five corners of the specification and two fixed-seed mismatch samples at each slow corner for the loop, ten for the trim bench). The worst case and its corner are given.

| Row | Limit | Worst | Where | tt | Status |
|---|---|---|---|---|---|
| Lock time after reset release | at most 3 us | 2.54 us | ff_hot | 1.92 us | met |
| Lock time over mismatch | at most 3 us | 2.74 us | ss_cold, sample 1 | | met |
| Static phase error | at most 150 ps | 55.1 ps | ss_cold | 15.5 ps | met (schematic, the row asks for the extracted VCO) |
| Static phase error over mismatch | at most 150 ps | 100.2 ps | ss_cold, sample 1 | | met |
| Control ripple | at most 8 mV | 4.56 mV | ss_cold | 2.91 mV | met |
| Control ripple over mismatch | at most 8 mV | 5.27 mV | ss_cold, sample 1 | | met |
| Duty cycle of clk_out | 45 to 55% | 50.87% | ss_cold | 50.57% | met (schematic, the row asks for the extracted VCO) |
| Frequency error at lock | at most 1000 ppm | 32.9 ppm | ss_hot | 3.3 ppm | met |
| Power | at most 3 mW at tt | | | 0.87 mW | met |
| Trim span margin, 10 samples | at least 0% | 4.39% | ss_cold, sample 8 | | met |
| Replica loop phase margin | at least 45 degrees | 53.6 degrees | ff_cold | 63.8 degrees | met |
| VCO start after the supply ramp | at most 200 ns | 4.5 ns | ss_cold | 4.4 ns | met |
| Loop phase margin (model) | at least 50 degrees | | | | not built yet |
| Model against transistors | at most 20% | | | | not built yet |
| Calibration logic bench, reset test and flow | no failure, no unknown, no negative slack, no violation | | | | not built yet |
| Jitter generation (stretch) | at most 64 ps rms | | | | not built yet |

The design's own rows (pump, divider, V2I and the calibration sequence) are in `signoff/geosyn.toml`. Of these, the pump's skew (44 to 277 ps against 20 ps) and net charge (0.26 to 1.48 fC against 0.3 fC), the VCO gain at ff (up to 96 MHz/V against 80) and the V2I pole at ss_cold, ss_hot and ff_hot (down to 19 MHz against 30) are missed and listed in `signoff/pending`. The lock transient at tt from the same run is below.

![Lock transient at tt](doc/lock_tt.png)

Each bench's run time in that CI run is in `doc/bench_times.md`. A loop run takes 6 to 8 minutes of one thread.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | One supply for every block |
| ref | input | CMOS, 19.44 MHz | Reference, driven through 50 ohm with 200 ps edges |
| ibias | input | 20 uA into the pin | Bias current, sunk by a diode-connected nfet |
| rst_n | input | CMOS | Low holds the park and restarts calibration |
| clk_out | output | CMOS, 155.52 MHz | Transmit clock, for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| cal_done | output | CMOS | High once the loop is closed |

## Getting started

You need the machine's SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE, Verilator, Magic, Netgen and KLayout, and the `signoff` command, which the project needs for its sign-off. The set-up of everything else (Debian and Python packages) is in `.ci/run`.

Run the whole loop at typical and plot its lock transient (vctrl, phase error and chosen code) to `doc/lock_tt.png`:

```
python3 -m pip install -r requirements.txt && make loop
```

Pass the tests (pytest on the measurements, then `signoff run` on every configuration in `signoff/`). This is the command that `.ci/run` calls after it has installed the Debian and Python packages:

```
python3 -m pip install -r requirements.txt && make test
```

`make layout` draws the VCO core into `build/layout/vco.gds` from `layout/vco.tcl`, and every target that simulates builds it first. `make layout-picture` remakes `doc/vco_layout.png`, and `make crossings` runs each block's shortest bench at the crossings of the ranges (outside CI, results in `doc/notes/crossings.md`).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. The CI prints that list at the end of every run.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, with the reason for each size beside its device |
| `rtl/` | Calibration logic in SystemVerilog, co-simulated through d_cosim and Verilator |
| `benches/` | ngspice testbenches, run by `signoff` at each corner, and the crossing corners |
| `layout/` | Magic script of the drawn VCO core and the script of its picture |
| `geosyn/` | Python measurements (`geosyn.measure`), bench post scripts and the lock plot |
| `signoff/` | Sign-off configurations of the whole loop and of the drawn VCO, the specification's limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review table, design notes (one a block, the layout and the crossings), bench times and plots |

## Reference

Chai, Kim and Song, "Design of a 155.52 Mbps CMOS Data Transmitter" (in Korean), Journal of the Institute of Electronics Engineers of Korea, vol. 33-B, no. 3, 1996. Section II.1 gives the loop transfer that Geosyn's loop filter follows.
