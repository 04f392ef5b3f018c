* V2I input and half-cell replica

.subckt replica_half vctrl vcn vcp amp ibias vdd vss

* Make a VDD/2 reference
XRh vdd vref vss sky130_fd_pr__res_high_po w=1 l=300 $ about 100 kohm each, 9 uA
XRl vref vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRh

* Compare vctrl with the reference
XMc d1m vctrl v2s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold conducts down to 0.56 V at ss_cold
XRc v2s vss vss sky130_fd_pr__res_high_po w=1 l=300 $ about 100 kohm, linear over the window
XMr d2m vref v2r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMc, balances it at VDD/2
XRr v2r vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRc

* Add a pedestal that follows the tail current
* The pedestal sets how far the control steers the tail of XM3 and XM4. Because it grows with the sense current, the relative tuning stays between 8 and 10 % per 0.25 V at every corner.
XMp1 d1m vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a small share of the tail current
XMp2 d2m vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XMp1

* Mirror both sides up
XMcd d1m d1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, small for a pole above 100 MHz
XMco d1 d1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMcd
XMrd d2m d2m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMcd
XMro d2 d2m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMcd

* Scale the control by the sense current
XRt tcom vss vss sky130_fd_pr__res_high_po w=1 l=200 $ about 65 kohm, lifts the diodes to leave room for the tail XMg
XMd1 d1 d1 tcom vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for weak inversion, so the pair splits its tail as the diodes split theirs, 16 um2 for matching
XMd2 d2 d2 tcom vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMd1
XM3 o3 d1 gs vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMd1
XM4 amp d2 gs vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMd1
XMg gs vcn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ sets Ko, vds 0.24 V against vdsat 0.19 V at ss_cold_low_passives and 0.28/0.18 V at ss_cold (vctrl VDD/2 - 0.25 V), 0.36/0.17 V at ff_hot_low_supply, from the operating point of v2i, vco and d2s at code 4
XMod o3 o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, low overdrive for the smallest swing
XMo amp o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMod

* Sense the swing
XRs vdd amp vss sky130_fd_pr__res_high_po w=0.5 l=39.6 $ about 26 kohm, narrow to keep its own capacitance small

* Source the fixed share from the bias
XMfix fix ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the bias diode, 20 uA
XMfd fix fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low overdrive so XMfo stays saturated at the smallest swing
XMfo amp fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.5 l=1 ad=7.685 as=7.685 pd=53.58 ps=53.58 $ about 44 uA

* Sink a share that follows the sheet resistance
* The sink takes most of the 1/R term of XRs away, so the band moves by about 13 % between high and low passives instead of 25 %.
XMk amp ibias v2k vss sky130_fd_pr__nfet_01v8_lvt w=43.7 l=1 ad=12.673 as=12.673 pd=87.98 ps=87.98 $ wide, so its source sits near the bias voltage less one lvt threshold
XRk v2k vss vss sky130_fd_pr__res_high_po w=1 l=18.2 $ about 6 kohm

* Copy the cell tail for the sense current
XMsc amp vdd xs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMi, so xs sits at rt, in triode at the slow corners as XMi is
XMs xs vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMt at its drain voltage, vds 0.70 V against vdsat 0.20 V at ss_cold (vctrl VDD/2 + 0.25 V)

* Copy one half cell
XMda vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ full cell load, vcp follows its threshold
XMdb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMda, gate at vcp as in the cell
XMi vcp vdd rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cell input device, fully on
XMt rt vcn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cell tail

* Start the replica loop
* With no tail current vcp rests near vdd and the sink XMk holds the sense node below it, so the amplifier would keep vcn low.
* XMsu lifts the sense node until XMsl, a tenth of a load device, carries more than the 0.5 uA of XMsn.
XMsn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.5 uA
XMsl sn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1.6 uA at the smallest tail
XMsu amp sn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once sn is near vdd

* Add estimated wire loads
Cwamp amp vss 2f
Cwvref vref vss 1f
Cwd1m d1m vss 1f
Cwd2m d2m vss 1f
Cwd1 d1 vss 1f
Cwd2 d2 vss 1f
Cwgs gs vss 1f
Cwo3 o3 vss 1f
Cwfix fix vss 1f
Cwxs xs vss 1f
Cwsn sn vss 1f

.ends replica_half
