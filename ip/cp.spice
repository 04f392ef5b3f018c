* Charge pump, source-switched

.subckt cp up upb dn dnb fast fastb fast_out out boost ibias vdd vss

* Take the reference from ibias
XMref vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA from ibias, drain near the diode voltage

* Set vbp in the up replica
XMrps replica_switch vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up switch, always on
XMrpm replica_source vbp replica_switch vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ low threshold keeps vbp high enough for the reference at 1.62 V, W/L 32 as the up source
XMrpc vbp vbpc replica_source vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of the up cascode

* Set vbn from a copy of the up branch
* The down current is copied from the up branch, not from ibias, so up and down match by construction.
XMcps copy_up_switch vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up switch, always on
XMcpm copy_up_source vbp copy_up_switch vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ copy of the up source
XMcpc vbn vbpc copy_up_source vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of the up cascode, drain near mid window
XMcnc vbn vbnc copy_down_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the down cascode
XMcnm copy_down_source vbn copy_down_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the down source
XMcns copy_down_switch vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the down switch, always on

* Bias the cascodes
* Each bias diode stands on a resistor drop, which leaves the source and switch their headroom below the cascode.
XMbpn vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA from ibias
XMbpd vbpc vbpc bias_up_drop vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ quarter of the up cascode at a quarter of its current
XRbp vdd bias_up_drop vdd sky130_fd_pr__res_high_po w=0.35 l=80 $ 81 kohm, 0.41 V at 5 uA at tt and 0.23 V at ss, -40 C with low passives
XMbns bias_down_switch vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the up switch, always on
XMbnp bias_down_source vbp bias_down_switch vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ quarter of the up source, 5 uA
XMbnq vbnc vbpc bias_down_source vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ quarter of the up cascode
XMbnd vbnc vbnc bias_down_drop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the down cascode at a quarter of its current
XRbn bias_down_drop vss vss sky130_fd_pr__res_high_po w=0.35 l=63 $ 64 kohm, 0.32 V at 5 uA

* Decouple the bias lines
XCbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.6 pF holds vbp against the source kicks
XCbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.6 pF holds vbn against the source kicks
XCbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
XCbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF

* Switch the down current
XMnsw down_switch dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 mV at 20 uA
XMnm down_source vbn down_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors the down replica
XMnc out vbnc down_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for headroom at out = 0.5 V, small to keep nd light

* Switch the up current
XMpsw up_switch upb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mV at 20 uA, high threshold against leakage
XMpm up_source vbp up_switch vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ mirrors the up replica, W/L 32 at L=0.35 for a low vdsat with little charge on the inner nodes: 0.12 V over vdsat at out = VDD/2 + 0.25 V at ff, 1.62 V, 85 C, low passives, 0.05 V at ss, 1.62 V, -40 C, low passives
XMpc out vbpc up_source vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ output resistance for 3% over 0.5 to 1.1 V at 1.62 V, W/L 60 leaves 0.055 and 0.27 V over vdsat at the same two points

* Kick the inner nodes
* Driven by the complements, these push each inner node towards its off level as the switch opens and back as it closes.
* Without them the inner nodes drift for the whole reference period and their charge reaches out as a long tail.
XMndm down_switch dnb down_switch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized against the down tail at tt
XMnkd down_source dnb down_source vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized against the down tail at tt
XMpdm up_switch up up_switch vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sized against the up tail at tt
XMpkd up_source up up_source vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sized against the up tail at tt

* Gate the fast unit switches with fast
* The unit switches follow up and dn only in the fast gear, and the units reach out through gear switches.
* In the slow gear the inner nodes of the units drift for microseconds, and the gear switches keep that charge off out.
* The gates take minimum inputs so that up and dn keep nearly the load they had without them.
XMgu1 up_nand up up_nand_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast, minimum load on up
XMgu2 up_nand_stack fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast
XMgu3 up_nand up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast
XMgu4 up_nand fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of up and fast
XMgu5 up_buffer up_nand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ buffer stage
XMgu6 up_buffer up_nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x nfet
XMgu7 fast_upb up_buffer vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=6.1 ps=6.1 $ drives the unit switches
XMgu8 fast_upb up_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ 2x nfet
XMgd1 down_nand dn down_nand_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd2 down_nand_stack fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd3 down_nand dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd4 down_nand fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as up
XMgd5 fast_dn down_nand vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the unit switches
XMgd6 fast_dn down_nand vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=6.1 ps=6.1 $ 2x nfet

* Keep the switch line loads
* These stand in for the gates of the unit switches, which up and dn no longer drive, so the detector edges stay where the kicks were sized.
XMlpu vdd upb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate of the former W=12 up unit switch
XMldn vss dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate of the former W=6 down unit switch

* Add 3 Ip down onto boost in the fast gear
* With one more Ip onto out, the fast gear doubles the proportional gain and raises the integral gain five times, which keeps its damping near the normal gear's.
XMnfw fast_down_switch fast_dn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ own switch, so the main switch carries only Ip, sized for the drop of the two W=6 switches it replaces
XMnf1 fast_down_source vbn fast_down_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMnf2 fast_down_source vbn fast_down_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMnf3 fast_down_source vbn fast_down_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMnfc fast_down_out vbnc fast_down_source vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three unit cascodes
XMnog fast_down_out fast boost vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gear switch, same width as the up one so their charges cancel near VDD/2

* Add 3 Ip up onto boost in the fast gear
XMpfw fast_up_switch fast_upb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ own switch, so the main switch carries only Ip, sized for the drop of the two W=12 switches it replaces
XMpf1 fast_up_source vbp fast_up_switch vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 20 uA unit, as the up source
XMpf2 fast_up_source vbp fast_up_switch vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 20 uA unit
XMpf3 fast_up_source vbp fast_up_switch vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 20 uA unit
XMpfc fast_up_out vbpc fast_up_source vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ three unit cascodes, 0.09 V short of vdsat at out = VDD/2 + 0.25 V at ff, 1.62 V, 85 C, low passives, behind the gear switch
XMpog fast_up_out fastb boost vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gear switch, same width as the down one

* Gate the vctrl unit's switches
* fast_out comes from the logic, which lets the unit join at the eighth ref fall
* after en (8.5 T after closure), once the error set by the ring's phase at
* closure and the residual has been turned by Ip alone.
XMvu1 vctrl_up_nand up vctrl_up_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand of up and fast_out, minimum load on up
XMvu2 vctrl_up_stack fast_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand of up and fast_out
XMvu3 vctrl_up_nand up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand of up and fast_out
XMvu4 vctrl_up_nand fast_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand of up and fast_out
XMvu5 vctrl_up_buffer vctrl_up_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer stage
XMvu6 vctrl_up_buffer vctrl_up_nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
XMvu7 fast_out_upb vctrl_up_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the unit switch
XMvu8 fast_out_upb vctrl_up_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nfet
XMvd1 vctrl_down_nand dn vctrl_down_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up
XMvd2 vctrl_down_stack fast_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up
XMvd3 vctrl_down_nand dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up
XMvd4 vctrl_down_nand fast_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up
XMvd5 fast_out_dn vctrl_down_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the unit switch
XMvd6 fast_out_dn vctrl_down_nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet

* Add Ip onto out in the fast gear
* A unit of its own with its own gear switches, so the drift of the boost units' inner nodes stays off vctrl.
XMnow fast_down_vctrl_switch fast_out_dn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ a third of the boost units' switch
XMno1 fast_down_vctrl_source vbn fast_down_vctrl_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA unit
XMnoc fast_down_vctrl_out vbnc fast_down_vctrl_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, as the main one
XMnov fast_down_vctrl_out fast out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gear switch, a third of the boost one for the same drop
XMpow fast_up_vctrl_switch fast_out_upb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ a third of the boost units' switch
XMpo1 fast_up_vctrl_source vbp fast_up_vctrl_switch vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 20 uA unit, as the up source
XMpoc fast_up_vctrl_out vbpc fast_up_vctrl_source vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ unit cascode, as the main one
XMpov fast_up_vctrl_out fastb out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gear switch, same width as the down one
XMgvm out fastb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a third of the boost dummy, minimum width

* Balance the gear switch charge
* The nfet gear switch puts about 0.9 fC more on boost than the pfet as the gear changes, at every corner. A small nfet on boost, turned on by fastb, takes it back.
XMgdm boost fastb boost vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized on the gear change with fast_out on its own buffer: 0.22 fC at tt, 0.74 fC at ff_hot (0.07 and 1.11 fC at w=0.9)

* Add estimated wire loads
Cwns down_switch vss 2f
Cwps up_switch vss 2f
Cwout out vss 10f

.ends cp
