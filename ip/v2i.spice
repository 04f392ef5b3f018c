* Replica-biased V2I

.subckt v2i vctrl vcn vcp ibias vdd vss

Xamp amp vcp vcn ibias vdd vss replica_amp
Xhalf vctrl vcn vcp amp ibias vdd vss replica_half

.ends v2i
