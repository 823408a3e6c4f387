.subckt charge_pump upb dn vctrl cp_preset cp_hold vdd vss

* beta multiplier reference
xmb1 bm_n bm_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, so falling mobility offsets the resistor corner
xmb2 bm_p bm_n bm_r vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times xmb1
xrb1 bm_r vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.68 $ four in parallel make 12.5 k for 10 uA and average the mismatch
xrb2 bm_r vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.68 $ matches xrb1
xrb3 bm_r vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.68 $ matches xrb1
xrb4 bm_r vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.68 $ matches xrb1
xmbp1 bm_n bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel for supply rejection
xmbp2 bm_p bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmbp1
xmbp3 nbias_cas bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmbp1

* start-up
* the pull-up is two l = 10 um devices in series, because one l = 20 um pfet has no valid model at ss, 105 c
xmsp1 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsp2 start vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xmsp1
xmsn start bm_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xmsp once bm_n is up
xms bm_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only has to leave the zero-current state

* nmos reference
xrcn nbias_cas nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ 22 k, 0.22 v of source vds under the cascodes
xmn0 nsrc0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vdsat near 0.11 v, large area for matching
xmnc0 nbias nbias_cas nsrc0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow to keep dn_node small

* pmos reference
xmn2 nsrc2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn0
xmnc2 pbias_cas nbias_cas nsrc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnc0
xrcp pbias pbias_cas vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4 $ 17.5 k, smaller than xrcn for headroom at vctrl 1.3 v
xmpc0 pbias pbias_cas psrc0 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short, low vdsat for headroom
xmp0 psrc0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat near 0.14 v, large area for matching

* up source
* The idle current of each side is steered into dump, so up_node and dn_node stay
* within about 0.25 V of vctrl instead of swinging to a rail between pulses.
xmp1 psrc1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xmp0
xmpc1 up_node pbias_cas psrc1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xmpc0
xmpup vctrl up_on_b up_node vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low injection, 10 uA needs little
xmpdump dump up_on up_node vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmpup
xmpdummy vctrl up_on vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of xmpup cancels its overlap charge

* down sink
xmn1 nsrc1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn0
xmnc1 dn_node nbias_cas nsrc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnc0
xmndn vctrl dn_on dn_node vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small for low injection, twice the minimum for its dummy
xmndump dump dn_on_b dn_node vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xmndn
xmndummy vctrl dn_on_b vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of xmndn cancels its overlap charge

* switch drive
* Up and down each pass exactly two gates, so their switch edges stay aligned.
xinvhold cp_hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xnorup upb cp_hold vss vss vdd vdd up_on sky130_fd_sc_hd__nor2_1
xinvup up_on vss vss vdd vdd up_on_b sky130_fd_sc_hd__inv_1
xnanddn dn hold_b vss vss vdd vdd dn_on_b sky130_fd_sc_hd__nand2_1
xinvdn dn_on_b vss vss vdd vdd dn_on sky130_fd_sc_hd__inv_1

* dump node
xrdt vdd dump vss sky130_fd_pr__res_high_po_0p35 l=54 $ 55 k, 37 k thevenin with xrdb
xrdb dump vss vss sky130_fd_pr__res_high_po_0p35 l=110 $ 110 k, dump at 0.66 of vdd
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about 0.1 V droop over a 20 ns pulse

* preset divider
* The switches sit at the rails, so with cp_preset low only the two resistors touch
* vctrl and the divider draws no current.
xinvpre cp_preset vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_1
xmppre pre_top preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, drops about 30 mV
xrpt pre_top vctrl vss sky130_fd_pr__res_high_po_0p69 l=9.7 $ 5.1 k
xrpb vctrl pre_bot vss sky130_fd_pr__res_high_po_0p69 l=14.4 $ 7.3 k, 3 k thevenin settles the filter in about 1 us
xmnpre pre_bot cp_preset vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, drops about 20 mV

* wire loads
cw0 bm_p vss 2f $ local
cw1 nbias vss 4f $ bias rail to three sinks
cw2 nbias_cas vss 4f $ bias rail to three cascodes
cw3 pbias vss 3f $ bias rail to two sources
cw4 pbias_cas vss 3f $ bias rail to two cascodes
cw5 up_node vss 1f $ local
cw6 dn_node vss 1f $ local
cw7 vctrl vss 10f $ long net to the filter and regulator
cw8 dump vss 2f $ local
cw9 up_on vss 1f $ local
cw10 up_on_b vss 1f $ local
cw11 dn_on vss 1f $ local
cw12 dn_on_b vss 1f $ local
cw13 pre_top vss 1f $ local
cw14 pre_bot vss 1f $ local
.ends charge_pump
