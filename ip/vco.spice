* Three-stage ring oscillator with trim banks

.subckt vco trim0 trim1 trim2 vcn vcp outp outn vdd vss

* Chain three cells, crossed at the last
X1 outp outn a ab vcn vcp vdd vss vco_cell
X2 a ab b bb vcn vcp vdd vss vco_cell
X3 b bb outn outp vcn vcp vdd vss vco_cell

* Trim every ring node
XTa a trim0 trim1 trim2 vss vco_trim
XTab ab trim0 trim1 trim2 vss vco_trim
XTb b trim0 trim1 trim2 vss vco_trim
XTbb bb trim0 trim1 trim2 vss vco_trim
XTp outp trim0 trim1 trim2 vss vco_trim
XTn outn trim0 trim1 trim2 vss vco_trim

* Unbalance the first cell
* A symmetric ring in a noiseless simulator can rest at its balance point after the supply ramp.
* This extra capacitor on node a makes the two halves charge unequally during the ramp, which kicks the ring off that point.
XCstart a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, 5 % of node a

.ends vco
