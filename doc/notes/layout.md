# Drawn VCO core

The drawn core is the subcircuit `vco` of `ip/vco.spice`: three `vco_cell`, six `vco_trim` banks and the start-up capacitor `XCstart`. `layout/vco.tcl` draws it in Magic from the kit's device generators (`sky130::..._draw` in `sky130A.tcl`). Every device is a single finger with its own guard ring, and the script paints the wiring between them as plain boxes and kit vias. The core is 66.9 um wide and 88.0 um tall (5,888 um²).

![VCO core](../vco_layout.png)

## Floorplan

The three cells sit in a row at a pitch of 21.2 um, each a translated copy of the first. From the bottom up, the core holds these rows:

| Row | Contents |
|---|---|
| Supply and trim | vss (metal 3, 1 um wide), then trim2, trim1 and trim0 across the whole core |
| Switches | Three switches (W = 0.5, 1 and 2 um) under each node column, gates down to the trim tracks |
| Capacitors | Six node columns, two under each cell. Each column holds its node's bank and, above it, the cell's gate capacitor (`XMcn` or `XMcp`). `XCstart` sits at the foot of the column of node `a` |
| vss and tail | vss track, then the tail strap of each cell in metal 3 |
| Input pair and tail | `XMinp`, `XMtail`, `XMinn` side by side, gates up |
| Channel | Eight metal 3 tracks at a 2.4 um pitch: vcn, outp, a, b, outn, ab, bb, vcp |
| Loads | `XMdn`, `XMbn`, `XMbp`, `XMdp` side by side in one merged n-well, gates down |
| vdd | vdd track (metal 3, 1 um wide) |

Transistor terminals leave their rings as vertical metal 2, horizontal wiring is metal 3, and the capacitor top plates are joined in metal 4. A gate leaves through the side of its ring that carries no metal and lands on a via above the opposite column. The gate capacitor is centred under its column's metal 4 line, and its gate leaves through the top of its ring into a via stack that ends on that line. Its source, drain and ring go up to the vss track above it.

Every ring in the substrate ties to vss and every load ring (n-tap) to vdd, so vss is the only net that taps the substrate. All nine ports are labelled on metal 3 at the left edge of the top cell.

## Matching

Each bank is one column of seven units. From the bottom they belong to the trim2, trim1, trim2, trim0, trim2, trim1 and trim2 groups, so the three groups share one centroid, the middle unit. Each group has its own metal 2 line beside the column, fed from its switch by a metal 3 jog.

Every ring node has the same wiring: one channel track 46.5 um long and one metal 4 line from the top of the channel to the foot of its column. The track length is that of the longest span, the wrap from the last cell back to the first, and each track is centred on the vias that it joins. vcn and vcp run the whole width. The script prints the track length after the core size. Neighbouring tracks are one stage (60 degrees) apart, so no track lies beside its own complement. vcn and vcp shield the two outer ring tracks. The two node columns of a cell are 2.7 um apart, which keeps both metal 4 lines clear of the transistor rows.

Total extracted capacitance from each net to all others (`signoff extract signoff/vco.toml vco`, sum of the capacitors on each net in `build/extracted/vco.spice`, 3 um gate capacitors):

| Net | a | ab | b | bb | outp | outn | vcn | vcp | tails |
|---|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 30.7 | 29.7 | 30.7 | 30.5 | 29.9 | 30.7 | 13.6 | 13.3 | 9.1 |

The six ring nodes lie within 1.0 fF of each other. Of node `a`, 13.1 fF goes to vss, 4.0 fF to vdd, 4.9 fF to the bottom plates of its own bank and 0.9 to 1.7 fF to each of the other ring nodes. The previous drawing, with tracks at a 1.6 um pitch across the whole core, had 36 fF on every ring node and 3.6 fF between neighbouring tracks. Most of what is left is the fringe of the metal 4 line (62 um) and of the channel track, about 4.5 fF each from Magic's coefficients. The schematic's estimated wire loads (3 to 7 fF a node) are gone from `ip/`.

## Changing the sizes

Every device size is a variable at the top of `layout/vco.tcl`. `node_cap` is the W and L of `XMcn` and `XMcp` and must match `ip/vco_cell.spice`. The column widths, the gap between the two columns of a cell, the bank pitch and every row height follow from the generated devices, so new sizes need only those lines. Gate capacitors from 2.95 to 3.5 um drew DRC-clean with no other change.

## Building and checking

You need Magic, KLayout's Python module (`$PYTHON_EXE`) and sky130A under `$PDK_ROOT`.

| Command | Result |
|---|---|
| `make layout` | `build/layout/vco.gds`, with Magic's log in `build/layout/vco.log` |
| `signoff extract signoff/vco.toml vco` | LVS match and `build/extracted/vco.spice` in seconds |
| `signoff run signoff/vco.toml --only drc,lvs` | DRC with the kit's KLayout deck and Magic's full rules, and LVS |
| `signoff sim signoff/vco.toml vco --corner tt` | The duty-cycle bench at one corner, on the extracted VCO |
| `make layout-picture` | `doc/vco_layout.png` from the built GDS |

The LVS needs `vco_cell` and `vco_trim`, which live in their own files. `signoff/vco.toml` therefore gives `vco` the schematic `ip/vco*.spice`, which reads all three files. `signoff/geosyn.toml` lists `vco` in `[library] cells` in place of `vco_cell` and `vco_trim`, with this block, so every bench there runs on the extracted core:

```toml
[[cell]]
name = "vco"
schematic = "ip/vco*.spice"
layout = "build/layout/vco.gds"
```


## Duty-cycle bench

`benches/vco.sp` drives the extracted core from the schematic `v2i` with vctrl at VDD/2, through `d2s` into its real load: `div8` with run high, a `clkbuf_4` driving another `clkbuf_4` and 50 fF, and 10 fF on clk. Kit `buf_2` cells step the code from 0 to 7. Code 0 runs 150 ns for the start-up and every later code 100 ns. The bench measures three cycles of clk in each code, from 25 ns after the change (75 ns into code 0), and prints the cycle farthest from 50% as `duty_pct`. One run takes about 26 s.

## Results

DRC finds no error in either deck, LVS matches, and the planted fault is caught (`signoff run signoff/vco.toml`).

Duty cycle of clk, worst single cycle over the eight codes (`signoff sim signoff/vco.toml vco --corner CORNER`, extracted core, and the same with `--schematic`):

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 50.64% | 51.14% |
| ss_cold | 51.57% | 52.40% |
| ss_hot | 51.68% | 52.35% |
| ff_cold | 50.47% | 50.82% |
| ff_hot | 48.12% | 50.54% |

The limit is 45 to 55%.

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

The gate capacitors set the band on the drawn core. Their size was chosen with the `trim` bench of `signoff/geosyn.toml`, which runs on the extracted core (`signoff sim signoff/geosyn.toml trim --corner CORNER --samples 0`). It prints `code`, the code that the calibration picks, `code_mhz`, its frequency at VDD/2, and the span margin. With 3 um gate capacitors every corner picks code 3 or 4:

| Corner | Code | code_mhz | span_margin_pct |
|---|---|---|---|
| tt | 4 | 155.52 | 11.51 |
| ss_cold | 3 | 152.55 | 5.66 |
| ss_hot | 3 | 158.47 | 6.80 |
| ff_cold | 4 | 158.44 | 13.97 |
| ff_hot | 4 | 153.83 | 21.29 |

The corners now lie close together on the drawn core. At code 0 ff_hot is the slowest corner (183 MHz), and at code 7 ss_cold is (124 MHz), because the MIM units are high at ss and low at ff. The sizes tried, as code, code_mhz and span margin:

| W = L (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 3.5 | 1, 156.75, 10.74 | 0, 159.52, 4.35 | not run | not run | 0, 156.92, 22.24 |
| 3.25 | 3, 152.81, 9.65 | 2, 149.47, 3.53 | not run | not run | 2, 154.24, 20.24 |
| 3.1 | 3, 159.52, 9.20 | 2, 156.22, 6.33 | not run | not run | 3, 156.12, 21.56 |
| 3 | 4, 155.52, 11.51 | 3, 152.55, 5.66 | 3, 158.47, 6.80 | 4, 158.44, 13.97 | 4, 153.83, 21.29 |
| 2.95 | 4, 157.69, 10.26 | 3, 154.73, 7.16 | 4, 150.78, 5.71 | 5, 154.44, 14.70 | 4, 155.91, 21.41 |

3 um is kept, because ss_cold (code 3) and ff_hot (code 4) lie equally far from the ends and every corner picks a middle code. 2.95 um gives the same two codes but moves ff_cold to code 5.

## Planted fault

`tests/faults/vco_trim_via.patch` leaves out the via2 that joins each switch jog to its group line, so every bank unit hangs from a line that reaches no switch. DRC still passes, and LVS fails. `signoff run signoff/vco.toml` plants it through `make layout` and reports the fault as caught.

## Failures met

1. KLayout reported 43 `capm.2b` errors: the bottom plates of neighbouring bank units were 0.8 um apart, and the rule is 1.2 um. The bank pitch is now the unit's plate height plus 1.2 um.
2. Magic reported `capm.11` (MIM to unrelated metal 3 under 1.34 um), first between each MIM fixed capacitor of the first drawing and the bank unit 0.8 um below it, later between the fixed capacitors of neighbouring columns, 0.4 um apart. KLayout reported `capm.2b_a` where a switch jog passed 1 um below `XCstart`. Plates and columns are now at least 1.2 and 1.4 um apart, and the jogs keep 1.4 um from the lowest plate.
3. Magic reported 468 `met1.2` errors at the switches. The kit's via1 widens metal 1 sideways, which left 0.08 um between the two columns of an L = 0.15 transistor. The column vias now extend both metals along the column instead.
4. The generator draws a poly contact at both ends of the gate, and the unused one (0.071 um² of metal 1) failed `met1.6`. The script grows it outwards to 0.09 um².
5. Tracks of 0.3 um under via pads of 0.32 to 0.38 um left notches that failed `met3.2`. The tracks are 0.4 um wide.
6. The first cut, with tracks at a 0.8 um pitch in the order of their names across a 101 um core, put 47 fF on each ring node, 10 fF of it between `a` and `ab`, which swing in antiphase. Code 0 ran at 140 MHz at tt. Ordering the tracks by phase at a 1.6 um pitch gave 38 fF, and moving the node columns under their cells (101 to 66 um) gave 36 fF and 161 MHz.
7. The first bench held each code for 70 ns. At the slow codes the third measured cycle ran past the next code change, and at code 7 the last fall was never found, so the run was void. Each code now runs 100 ns.
8. `make layout` wrote its log beside a folder that a fresh copy of the project does not have, so the fault's build failed. The rule now makes the folder first.
9. After the ring moved to gate capacitors, KLayout reported 6 `m3.6` errors and Magic 18 `met3.6` errors at the gate capacitors. The metal 3 left between via2 and via3 in the gate's via stack was under 0.24 um². The stack now has a metal 3 pad of 0.5 by 0.5 um.
10. With the frozen ring's 3.5 um gate capacitors, the drawn core picked code 0 at ss_cold and ff_hot and code 1 at tt, with 30 fF of wiring on every ring node. The gate capacitors are now 3 um (see Band centring).
11. With the first wiring of the new ring (tracks at a 1.6 um pitch across the whole core), the ring nodes carried 34 fF. A 2.4 um pitch and tracks cut to the longest span gave 31 fF, and the smaller gate capacitors 30 fF.

## Open items

- `signoff/pending` still lists `vco:spec:vco_duty_cycle`, `vco_layout`, `fault_layout` and `extracted_rows`, which this core closes. `signoff run signoff/vco.toml` fails until the first is removed.
- Every ring node still carries about 30 fF of wiring. The trim switches set the column width (8.5 um against 6.3 um for the bank), and stacking them would shorten every track by about 13 um.
