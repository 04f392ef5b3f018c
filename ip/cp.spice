* Charge pump, source-switched

.subckt cp up upb dn dnb fast fastb out boost ibias vdd vss

* take the reference from ibias
XMref vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA from ibias, drain near the diode voltage

* set vbp in the up replica
XMrps rps vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up switch, always on
XMrpm rpd vbp rps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps vbp high enough for the reference at 1.62 V
XMrpc vbp vbpc rpd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the up cascode

* set vbn from a copy of the up branch
* The down current is copied from the up branch, not from ibias, so up and down match by construction.
XMcps cps vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up switch, always on
XMcpm cpd vbp cps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the up source
XMcpc vbn vbpc cpd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the up cascode, drain near mid window
XMcnc vbn vbnc cnd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the down cascode
XMcnm cnd vbn cns vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the down source
XMcns cns vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the down switch, always on

* bias the cascodes
* Each bias diode stands on a resistor drop, which leaves the source and switch their headroom below the cascode.
XMbpn vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA from ibias
XMbpd vbpc vbpc bpr vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter of the up cascode at a quarter of its current
XRbp vdd bpr vdd sky130_fd_pr__res_high_po w=0.35 l=75 $ 76 kohm, 0.38 V at 5 uA
XMbns bns vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the up switch, always on
XMbnp bnd vbp bns vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the up source, 5 uA
XMbnq vbnc vbpc bnd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter of the up cascode
XMbnd vbnc vbnc bnr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the down cascode at a quarter of its current
XRbn bnr vss vss sky130_fd_pr__res_high_po w=0.35 l=63 $ 64 kohm, 0.32 V at 5 uA

* decouple the bias lines
XCbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.6 pF holds vbp against the source kicks
XCbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.6 pF holds vbn against the source kicks
XCbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
XCbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF

* switch the down current
XMnsw ns dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 mV at 20 uA
XMnm nd vbn ns vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors the down replica
XMnc out vbnc nd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for headroom at out = 0.5 V, small to keep nd light

* switch the up current
XMpsw ps upb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mV at 20 uA, high threshold against leakage
XMpm pd vbp ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors the up replica
XMpc out vbpc pd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ output resistance for 3% over 0.5 to 1.1 V at 1.62 V

* kick the inner nodes
* Driven by the complements, these push each inner node towards its off level as the switch opens and back as it closes.
* Without them the inner nodes drift for the whole reference period and their charge reaches out as a long tail.
XMndm ns dnb ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized against the down tail at tt
XMnkd nd dnb nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized against the down tail at tt
XMpdm ps up ps vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sized against the up tail at tt
XMpkd pd up pd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sized against the up tail at tt

* gate the fast unit switches with fast
* The unit switches follow up and dn only in the fast gear, and the units reach out through gear switches.
* In the slow gear the inner nodes of the units drift for microseconds, and the gear switches keep that charge off out.
* The gates take minimum inputs so that up and dn keep nearly the load they had without them.
XMgu1 fua up gu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast, minimum load on up
XMgu2 gu fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast
XMgu3 fua up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast
XMgu4 fua fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast
XMgu5 fub fua vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ buffer stage
XMgu6 fub fua vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x nfet
XMgu7 fupb fub vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=6.1 ps=6.1 $ drives the W=12 unit switch
XMgu8 fupb fub vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ 2x nfet
XMgd1 fdnb dn gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd2 gd fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd3 fdnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd4 fdnb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd5 fdn fdnb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the W=6 unit switch
XMgd6 fdn fdnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=6.1 ps=6.1 $ 2x nfet

* keep the switch line loads
* These stand in for the gates of the unit switches, which up and dn no longer drive, so the detector edges stay where the kicks were sized.
XMlpu vdd upb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate of the former W=12 up unit switch
XMldn vss dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate of the former W=6 down unit switch

* add 3 Ip down onto boost in the fast gear
* The fast units drive the integrating capacitor only, so the fast gear raises the integral gain alone.
* Its kick on vctrl and its proportional gain stay those of the normal gear, and the fall of fast does not step the divided period.
XMnfw nfs fdn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ own switch, so the main switch carries only Ip, sized for the drop of the two W=6 switches it replaces
XMnf1 nfd vbn nfs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMnf2 nfd vbn nfs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMnf3 nfd vbn nfs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMnfc nfo vbnc nfd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three unit cascodes
XMnog nfo fast boost vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gear switch, same width as the up one so their charges cancel near VDD/2

* add 3 Ip up onto boost in the fast gear
XMpfw pfs fupb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ own switch, so the main switch carries only Ip, sized for the drop of the two W=12 switches it replaces
XMpf1 pfd vbp pfs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMpf2 pfd vbp pfs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMpf3 pfd vbp pfs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMpfc pfo vbpc pfd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ three unit cascodes
XMpog pfo fastb boost vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gear switch, same width as the down one

* balance the gear switch charge
* The nfet gear switch puts about 0.9 fC more on boost than the pfet as the gear changes, at every corner. A small nfet on boost, turned on by fastb, takes it back.
XMgdm boost fastb boost vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ sized on the gear change at tt

* add estimated wire loads
Cwns ns vss 2f
Cwps ps vss 2f
Cwout out vss 10f

.ends cp
