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

RESULTS_TABLE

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

You need the machine's SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE, Verilator, and the `signoff` command, which the project needs for its sign-off. The set-up of everything else (Debian and Python packages) is in `.ci/run`.

Run the whole loop at typical and plot its lock transient (vctrl, phase error and chosen code) to `doc/lock_tt.png`:

```
python3 -m pip install -r requirements.txt && make loop
```

Pass the tests (pytest on the measurements, then `signoff run` on every configuration in `signoff/`):

```
bash .ci/run
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. The CI prints that list at the end of every run.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, with the reason for each size beside its device |
| `rtl/` | Calibration logic in SystemVerilog, co-simulated through d_cosim and Verilator |
| `benches/` | ngspice testbenches, run by `signoff` at each corner |
| `geosyn/` | Python measurements (`geosyn.measure`), bench post scripts and the lock plot |
| `signoff/` | Sign-off configuration, the specification's limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review table, design notes and bench times |

## Reference

Chai, Kim and Song, "Design of a 155.52 Mbps CMOS Data Transmitter" (in Korean), Journal of the Institute of Electronics Engineers of Korea, vol. 33-B, no. 3, 1996. Section II.1 gives the loop transfer that Geosyn's loop filter follows.
