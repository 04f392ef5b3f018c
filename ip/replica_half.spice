* V2I input and half-cell replica

.subckt replica_half vctrl vcn vcp amp ibias vdd vss

* Make a VDD/2 reference
XRh vdd vref vss sky130_fd_pr__res_high_po w=1 l=300 $ about 100 kohm each, 9 uA
XRl vref vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRh

* Compare vctrl with the reference
XMc d1m vctrl v2s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold conducts down to 0.56 V at ss_cold
XRc v2s vss vss sky130_fd_pr__res_high_po w=1 l=300 $ about 100 kohm, linear over the window
XMr rm vref v2r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMc, balances it at VDD/2
XRr v2r vss vss sky130_fd_pr__res_high_po w=1 l=300 $ same as XRc

* Subtract the reference current from the control side
* XMrx takes the current of XMr out of the control diode, so d1 carries the pedestal plus (vctrl - VDD/2)/R and d2 the pedestal alone.
* Neither diode then carries the (VDD/2 - Vgs)/R term, which made Ko follow the supply and the threshold.
XMrr rm rm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror of the reference branch alone
XMrx d1m rm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMrr

* Add a pedestal from the bias
* The pedestal sets the divisor of the gain cell. It is an lvt copy of the bias over its own resistor, as the sink XMk is, so it follows 1/R and cancels the 1/R of XRc.
XMp1 d1m ibias v2p1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ the density of XMk, 14.6 uA at tt, 12.4 uA at ss_cold and 17.1 uA at ff_hot (VDD/2)
XRp1 v2p1 vss vss sky130_fd_pr__res_high_po w=1 l=44.3 $ about 14 kohm, XRk scaled to the current of XMp1
XMp2 d2m ibias v2p2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ same as XMp1
XRp2 v2p2 vss vss sky130_fd_pr__res_high_po w=1 l=44.3 $ same as XRp1

* Mirror both sides up
XMcd d1m d1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 mirror of the pedestal and control, wide so that XMco keeps 40 mV over vdsat at the top of the window at ff_hot_low_supply (-57 mV at w=4)
XMco d1 d1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XMcd
XMrd d2m d2m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XMcd
XMro d2 d2m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XMcd

* Take a share of the tail off the diodes
* The ring needs the largest tail at the slow corners, where the same control current is the smallest share of it.
* XMn1 and XMn2 lower the divisor as the tail grows, so the relative tuning holds between ss and ff.
XMn1 d1 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=2 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ 2.7 uA at tt, 3.1 uA at ss_cold and 1.9 uA at ff_hot (VDD/2)
XMn2 d2 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=2 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as XMn1

* Scale the control by the sense current
XRt tcom vss vss sky130_fd_pr__res_high_po w=1 l=68 $ about 22 kohm, tcom 0.41 V at ss_cold to 0.60 V at ff_hot (VDD/2), leaves room for the tail XMg
XMd1 d1 d1 tcom vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 11.3 uA at tt, the density of XM3 and XM4 there, so the pair splits its tail as the diodes split theirs, 16 um2 for matching
XMd2 d2 d2 tcom vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMd1
XM3 o3 d1 gs vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice XMd1 for the tail of twice the diode current, vds - vdsat at least 169 mV (ss_cold_low_passives, VDD/2 + 0.25 V)
XM4 amp d2 gs vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as XM3
XMg gs vcn vss vss sky130_fd_pr__nfet_01v8 w=5.9 l=1 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ sets Ko, 1.47 times the current of XMs at tt, vds - vdsat 192 mV at ss_cold and 201 mV at ss_cold_low_passives (VDD/2)
XMod o3 o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 mirror, wide so that o3 stays high enough for XM3 at ss_cold
XMo amp o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XMod

* Sense the swing
XRs vdd amp vss sky130_fd_pr__res_high_po w=0.5 l=39.6 $ about 26 kohm, narrow to keep its own capacitance small

* Source the fixed share from the bias
XMfix fix ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the bias diode, 20 uA
XMfd fix fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low overdrive so XMfo stays saturated at the smallest swing
XMfo amp fix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=53 l=1 ad=15.37 as=15.37 pd=106.58 ps=106.58 $ 44 to 45 uA, wide for a low vdsat, vds - vdsat 161 mV at ff_hot_low_supply (81 mV at 26.5/1), so its output resistance keeps the replica loop's gain at the hot corners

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
Cwrm rm vss 1f
Cwd1 d1 vss 1f
Cwd2 d2 vss 1f
Cwgs gs vss 1f
Cwo3 o3 vss 1f
Cwfix fix vss 1f
Cwxs xs vss 1f
Cwsn sn vss 1f

.ends replica_half
