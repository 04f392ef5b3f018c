# Drawn VCO core

The drawn core is the subcircuit `vco` of `ip/vco.spice`: three `vco_cell`, six `vco_trim` banks and the start-up capacitor `XCstart`. `layout/vco.tcl` draws it in Magic from the kit's device generators (`sky130::..._draw` in `sky130A.tcl`). Every device is a single finger with its own guard ring, and the script paints the wiring between them as plain boxes and kit vias. The core is 66.2 um wide and 86.1 um tall (5,699 um²).

![VCO core](../vco_layout.png)

## Floorplan

The three cells sit in a row at a pitch of 21.2 um, each a translated copy of the first. From the bottom up, the core holds these rows:

| Row | Contents |
|---|---|
| Supply and trim | vss (metal 3, 1 um wide), then trim2, trim1 and trim0 across the whole core |
| Switches | Three switches (W = 0.5, 1 and 2 um) under each node column, gates down to the trim tracks |
| Capacitors | Six node columns, two under each cell. Each column holds its node's bank and the cell's fixed capacitor (`XCn` or `XCp`). `XCstart` sits at the foot of the column of node `a` |
| vss and tail | vss track, then the tail strap of each cell in metal 3 |
| Input pair and tail | `XMinp`, `XMtail`, `XMinn` side by side, gates up |
| Channel | Eight metal 3 tracks at a 1.6 um pitch: vcn, outp, a, b, outn, ab, bb, vcp |
| Loads | `XMdn`, `XMbn`, `XMbp`, `XMdp` side by side in one merged n-well, gates down |
| vdd | vdd track (metal 3, 1 um wide) |

Transistor terminals leave their rings as vertical metal 2, horizontal wiring is metal 3, and the capacitor top plates are joined in metal 4. A gate leaves through the side of its ring that carries no metal and lands on a via above the opposite column.

Every ring in the substrate ties to vss and every load ring (n-tap) to vdd, so vss is the only net that taps the substrate. All nine ports are labelled on metal 3 at the left edge of the top cell.

## Matching

Each bank is one column of seven units. From the bottom they belong to the trim2, trim1, trim2, trim0, trim2, trim1 and trim2 groups, so the three groups share one centroid, the middle unit. Each group has its own metal 2 line beside the column, fed from its switch by a metal 3 jog.

Every ring node has the same wiring: one channel track across the whole core and one metal 4 line from the top of the channel to the foot of its column. Neighbouring tracks are one stage (60 degrees) apart, so no track lies beside its own complement. vcn and vcp shield the two outer ring tracks. The two node columns of a cell are 2.7 um apart, which keeps both metal 4 lines clear of the transistor rows.

Total extracted capacitance from each net to all others (`signoff extract signoff/vco.toml vco`, sum of the capacitors on each net in `build/extracted/vco.spice`):

| Net | a | ab | b | bb | outp | outn | vcn | vcp | tails |
|---|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 36.6 | 35.8 | 36.0 | 36.0 | 35.6 | 36.1 | 14.3 | 14.0 | 9.1 |

Node `a` carries 0.7 fF more, which is the wire to `XCstart`. Of each ring node's total, 5.8 fF is coupling to the bottom plates of its own bank. Magic's coefficients put roughly 9 fF more in the channel track and 4 fF in the metal 4 line (an estimate, not a separate extraction). The schematic's estimated wire loads (3 to 7 fF a node) are gone from `ip/`.

## Changing the sizes

Every device size is a variable at the top of `layout/vco.tcl`. The column widths, the gap between the two columns of a cell, the bank pitch and every row height follow from the generated devices, so new sizes need only those lines. A set of sizes 20 to 45% away from today's (every W and L, the fixed capacitor and the unit) drew DRC-clean with no other change.

## Building and checking

You need Magic, KLayout's Python module (`$PYTHON_EXE`) and sky130A under `$PDK_ROOT`.

| Command | Result |
|---|---|
| `make layout` | `build/layout/vco.gds`, with Magic's log in `build/layout/vco.log` |
| `signoff extract signoff/vco.toml vco` | LVS match and `build/extracted/vco.spice` in seconds |
| `signoff run signoff/vco.toml --only drc,lvs` | DRC with the kit's KLayout deck and Magic's full rules, and LVS |
| `signoff sim signoff/vco.toml vco --corner tt` | The duty-cycle bench at one corner, on the extracted VCO |
| `make layout-picture` | `doc/vco_layout.png` from the built GDS |

The LVS needs `vco_cell` and `vco_trim`, which live in their own files. `signoff/vco.toml` therefore gives `vco` the schematic `ip/vco*.spice`, which reads all three files. To put the drawn core into `signoff/geosyn.toml`, replace `vco_cell` and `vco_trim` in `[library] cells` by `vco` and add:

```toml
[[cell]]
name = "vco"
schematic = "ip/vco*.spice"
layout = "build/layout/vco.gds"
```

A copy of `geosyn.toml` changed in this way extracts `vco`, and its `trim` bench then runs on the extracted core.

## Duty-cycle bench

`benches/vco.sp` drives the extracted core from the schematic `v2i` with vctrl at VDD/2, through `d2s` into its real load: `div8` with run high, a `clkbuf_4` driving another `clkbuf_4` and 50 fF, and 10 fF on clk. Kit `buf_2` cells step the code from 0 to 7. Code 0 runs 150 ns for the start-up and every later code 100 ns. The bench measures three cycles of clk in each code, from 25 ns after the change (75 ns into code 0), and prints the cycle farthest from 50% as `duty_pct`. One run takes about 26 s.

## Results

DRC finds no error in either deck, LVS matches, and the planted fault is caught (`signoff run signoff/vco.toml`).

Duty cycle of clk, worst single cycle over the eight codes (`signoff sim signoff/vco.toml vco --corner CORNER`, extracted core, and the same with `--schematic`):

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 50.28% | 50.90% |
| ss_cold | 50.84% | 51.59% |
| ss_hot | 50.34% | 50.89% |
| ff_cold | 50.17% | 50.83% |
| ff_hot | 49.90% | 50.37% |

The limit is 45 to 55%.

Frequency of clk at VDD/2 from the same runs, in MHz. The schematic here has no wire loads.

| Corner | Code 0 extracted | Code 0 schematic | Code 3 extracted | Code 3 schematic | Code 7 extracted | Code 7 schematic |
|---|---|---|---|---|---|---|
| tt | 161.0 | 208.3 | 131.5 | 162.5 | 108.3 | 125.3 |
| ss_cold | 128.7 | 164.0 | 102.2 | 124.0 | 81.9 | 93.3 |
| ss_hot | 131.9 | 167.2 | 106.1 | 128.4 | 85.7 | 97.6 |
| ff_cold | 196.8 | 260.7 | 163.6 | 206.8 | 137.0 | 161.8 |
| ff_hot | 206.2 | 270.5 | 173.7 | 218.5 | 147.1 | 173.4 |

The drawn wiring lowers the frequency by 21 to 25% at code 0 and 12 to 15% at code 7. At VDD/2 the slow corners no longer reach 155.52 MHz on any code. A copy of `geosyn.toml` with the drawn core (see above) gives best code 0 and a span margin of 8.9% at tt in its `trim` bench (`signoff sim CONFIG trim --corner tt --samples 0`), against code 3 on the schematic. The ring must be resized for the drawn wiring, about 36 fF on every ring node.

## Planted fault

`tests/faults/vco_trim_via.patch` leaves out the via2 that joins each switch jog to its group line, so every bank unit hangs from a line that reaches no switch. DRC still passes, and LVS fails with 52 nets in the layout against 34 in the schematic. `signoff run signoff/vco.toml` plants it through `make layout` and reports the fault as caught.

## Failures met

1. KLayout reported 43 `capm.2b` errors: the bottom plates of neighbouring bank units were 0.8 um apart, and the rule is 1.2 um. The bank pitch is now the unit's plate height plus 1.2 um.
2. Magic reported `capm.11` (MIM to unrelated metal 3 under 1.34 um), first between each fixed capacitor and the bank unit 0.8 um below it, later between the fixed capacitors of neighbouring columns, 0.4 um apart. KLayout reported `capm.2b_a` where a switch jog passed 1 um below `XCstart`. Plates and columns are now at least 1.2 and 1.4 um apart, and the jogs keep 1.4 um from the lowest plate.
3. Magic reported 468 `met1.2` errors at the switches. The kit's via1 widens metal 1 sideways, which left 0.08 um between the two columns of an L = 0.15 transistor. The column vias now extend both metals along the column instead.
4. The generator draws a poly contact at both ends of the gate, and the unused one (0.071 um² of metal 1) failed `met1.6`. The script grows it outwards to 0.09 um².
5. Tracks of 0.3 um under via pads of 0.32 to 0.38 um left notches that failed `met3.2`. The tracks are 0.4 um wide.
6. The first cut, with tracks at a 0.8 um pitch in the order of their names across a 101 um core, put 47 fF on each ring node, 10 fF of it between `a` and `ab`, which swing in antiphase. Code 0 ran at 140 MHz at tt. Ordering the tracks by phase at a 1.6 um pitch gave 38 fF, and moving the node columns under their cells (101 to 66 um) gave 36 fF and 161 MHz.
7. The first bench held each code for 70 ns. At the slow codes the third measured cycle ran past the next code change, and at code 7 the last fall was never found, so the run was void. Each code now runs 100 ns.
8. `make layout` wrote its log beside a folder that a fresh copy of the project does not have, so the fault's build failed. The rule now makes the folder first.

## Open items

- The band has moved down by the drawn wiring (see Results). The resized ring must be drawn again with its new sizes and rechecked.
- `signoff/pending` still lists `vco:spec:vco_duty_cycle`, `vco_layout` and `fault_layout`, which now pass, and `signoff run signoff/vco.toml` fails until the first is removed.
- `signoff/geosyn.toml` still simulates the schematic `vco_cell` and `vco_trim` (item `extracted_rows`).
