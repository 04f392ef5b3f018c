# Drawn VCO core

The drawn core is the subcircuit `vco` (three `vco_cell`, six `vco_trim` banks and `XCstart`). `layout/vco.tcl` draws it in Magic from the kit's device generators, each device a single finger in its own guard ring, with the wiring as plain boxes and kit vias. The core is 66.9 by 88.0 um (5,888 um²).

![VCO core](../vco_layout.png)

## Floorplan

The three cells are copies at a pitch of 21.2 um. From the bottom up:

| Row | Contents |
|---|---|
| Supply and trim | vss (metal 3, 1 um wide), then trim2, trim1 and trim0 across the whole core |
| Switches | Three switches (W = 0.5, 1 and 2 um) under each node column |
| Capacitors | Six node columns, two under each cell, each with its node's bank and, above it, the cell's gate capacitor (`XMcn` or `XMcp`). `XCstart` sits at the foot of the column of node `a` |
| vss and tail | vss track, then the tail strap of each cell in metal 3 |
| Input pair and tail | `XMinp`, `XMtail`, `XMinn`, gates up |
| Channel | Eight metal 3 tracks at a 2.4 um pitch: vcn, outp, a, b, outn, ab, bb, vcp |
| Loads | `XMdn`, `XMbn`, `XMbp`, `XMdp` in one merged n-well, gates down |
| vdd | vdd track (metal 3, 1 um wide) |

Vertical wiring is metal 2, horizontal metal 3, and the top plates are joined in metal 4. vss is the only net that taps the substrate.

## Matching

Each bank column holds, from the bottom, units of trim2, trim1, trim2, trim0, trim2, trim1 and trim2, so the three groups share one centroid. Every ring node has one channel track 46.5 um long (the wrap from the last cell to the first, printed by the script) and one metal 4 line to its column. Neighbouring tracks are one stage apart, so no track lies beside its own complement.

Total extracted capacitance from each net to all others (`signoff extract signoff/vco.toml vco`, sum of the capacitors on each net in `build/extracted/vco.spice`, 3 um gate capacitors):

| Net | a | ab | b | bb | outp | outn | vcn | vcp | tails |
|---|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 30.7 | 29.7 | 30.7 | 30.5 | 29.9 | 30.7 | 13.6 | 13.3 | 9.1 |

Of node `a`, 13.1 fF goes to vss, 4.0 fF to vdd, 4.9 fF to its own bank's bottom plates and 0.9 to 1.7 fF to each other ring node.

## Changing the sizes

Every device size is a variable at the top of `layout/vco.tcl`, and the geometry follows from the generated devices. `node_cap` is the W and L of `XMcn` and `XMcp` and must match `ip/vco_cell.spice`. Gate capacitors from 2.95 to 3.5 um drew DRC-clean with no other change.

## Building and checking

You need Magic, KLayout's Python module (`$PYTHON_EXE`) and sky130A under `$PDK_ROOT`.

| Command | Result |
|---|---|
| `make layout` | `build/layout/vco.gds`, with Magic's log in `build/layout/vco.log` |
| `signoff extract signoff/vco.toml vco` | LVS match and `build/extracted/vco.spice` in seconds |
| `signoff run signoff/vco.toml --only drc,lvs` | DRC with the kit's KLayout deck and Magic's full rules, and LVS |
| `signoff sim signoff/vco.toml vco --corner tt` | The duty-cycle bench at one corner, on the extracted VCO |
| `make layout-picture` | `doc/vco_layout.png` from the built GDS |

LVS needs `vco_cell` and `vco_trim` from their own files, so the schematic is `ip/vco*.spice`. `signoff/geosyn.toml` lists `vco` in `[library] cells` in place of those two, with this block, so every bench there runs on the extracted core:

```toml
[[cell]]
name = "vco"
schematic = "ip/vco*.spice"
layout = "build/layout/vco.gds"
```

## Duty-cycle bench

`benches/vco.sp` drives the extracted core from the schematic `v2i` at VDD/2, through `d2s` into its real load (`div8`, two `clkbuf_4` and 50 fF, and 10 fF on clk). The code steps from 0 to 7, 150 ns for code 0 and 100 ns for each later one. Three cycles are measured in each code from 25 ns after the change (75 ns into code 0), and the cycle farthest from 50% is printed as `duty_pct`. One run takes about 26 s.

## Results

DRC finds no error in either deck, LVS matches, and the planted fault is caught (`signoff run signoff/vco.toml`).

Duty cycle of clk, worst single cycle over the eight codes, against a limit of 45 to 55% (`signoff sim signoff/vco.toml vco --corner CORNER`, extracted core, and the same with `--schematic`):

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 50.64% | 51.14% |
| ss_cold | 51.57% | 52.40% |
| ss_hot | 51.68% | 52.35% |
| ff_cold | 50.47% | 50.82% |
| ff_hot | 48.12% | 50.54% |

Frequency of clk at VDD/2 from the same runs, in MHz. The schematic here has no wire loads.

| Corner | Code 0 extracted | Code 0 schematic | Code 3 extracted | Code 3 schematic | Code 7 extracted | Code 7 schematic |
|---|---|---|---|---|---|---|
| tt | 195.8 | 253.3 | 164.2 | 203.8 | 138.7 | 161.4 |
| ss_cold | 190.0 | 247.7 | 152.7 | 189.2 | 124.0 | 143.0 |
| ss_hot | 193.7 | 250.0 | 158.7 | 196.2 | 130.2 | 150.5 |
| ff_cold | 192.5 | 248.5 | 165.9 | 206.7 | 143.8 | 169.0 |
| ff_hot | 183.1 | 233.8 | 160.7 | 200.3 | 140.5 | 165.5 |

The drawn wiring lowers the frequency by 22 to 23% at code 0 and 13 to 15% at code 7.

## Band centring

The gate capacitors set the band on the drawn core. Their size was chosen with the `trim` bench of `signoff/geosyn.toml`, which runs on the extracted core (`signoff sim signoff/geosyn.toml trim --corner CORNER --samples 0`). The table gives the picked code, its frequency at VDD/2 (code_mhz) and the span margin for each size tried:

| W = L (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 3.5 | 1, 156.75, 10.74 | 0, 159.52, 4.35 | not run | not run | 0, 156.92, 22.24 |
| 3.25 | 3, 152.81, 9.65 | 2, 149.47, 3.53 | not run | not run | 2, 154.24, 20.24 |
| 3.1 | 3, 159.52, 9.20 | 2, 156.22, 6.33 | not run | not run | 3, 156.12, 21.56 |
| 3 | 4, 155.52, 11.51 | 3, 152.55, 5.66 | 3, 158.47, 6.80 | 4, 158.44, 13.97 | 4, 153.83, 21.29 |
| 2.95 | 4, 157.69, 10.26 | 3, 154.73, 7.16 | 4, 150.78, 5.71 | 5, 154.44, 14.70 | 4, 155.91, 21.41 |

3 um is kept, because every corner picks code 3 or 4. 2.95 um moves ff_cold to code 5.

## Planted fault

`tests/faults/vco_trim_via.patch` leaves out the via2 between each switch jog and its group line. DRC still passes and LVS fails, and `signoff run signoff/vco.toml` reports it caught.

## Failures met

1. KLayout found 43 `capm.2b` errors, bank plates 0.8 um apart against 1.2 um. The bank pitch is the plate height plus 1.2 um.
2. Magic found `capm.11` (MIM to unrelated metal 3 under 1.34 um) near the fixed MIM capacitors, and KLayout `capm.2b_a` where a switch jog passed 1 um below `XCstart`. Plates and columns are at least 1.2 and 1.4 um apart, and the jogs keep 1.4 um from the lowest plate.
3. Magic found 468 `met1.2` errors at the switches, where the kit's via1 left 0.08 um between the columns of an L = 0.15 transistor. The column vias extend both metals along the column.
4. The unused poly contact of each gate (0.071 um²) failed `met1.6`. The script grows it to 0.09 um².
5. 0.3 um tracks under via pads of 0.32 to 0.38 um failed `met3.2`. The tracks are 0.4 um wide.
6. The first cut (0.8 um pitch in name order, 101 um core) put 47 fF on each ring node, 10 fF of it between `a` and `ab`, and code 0 ran at 140 MHz at tt. Tracks in phase order and columns under their cells brought it to 36 fF and 161 MHz.
7. At 70 ns a code the last fall of code 7 was never found and the run was void. Each code runs 100 ns.
8. `make layout` wrote its log into a folder that a fresh copy lacks, so the fault's build failed. The rule makes the folder first.
9. After the move to gate capacitors KLayout found 6 `m3.6` and Magic 18 `met3.6` errors, where the metal 3 in the gate's via stack was under 0.24 um². The stack has a 0.5 by 0.5 um pad.
10. With 3.5 um gate capacitors the drawn core picked code 0 at ss_cold and ff_hot and code 1 at tt. They are 3 um (see Band centring).
11. The new ring's first wiring (1.6 um pitch across the core) put 34 fF on the ring nodes. A 2.4 um pitch and tracks cut to the longest span gave 31 fF, and the smaller gate capacitors 30 fF.

## Open items

- Every ring node carries about 30 fF of wiring. The trim switches set the column width (8.5 um against 6.3 um for the bank), and stacking them would shorten every track by about 13 um.
