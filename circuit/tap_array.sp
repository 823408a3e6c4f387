.subckt tap_array line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 far line_end
+ trim0 trim1 trim2 trim3 trim4 coil_ret line_en vdd vss

* line segments, top metal 20 um wide at the 75 um tap pitch
rseg0 line node0 sky130_fd_pr__res_generic_m5 w=20 l=36.91 $ half pitch to the first tap
rseg1 node0 node1 sky130_fd_pr__res_generic_m5 w=20 l=73.82 $ one tap pitch
rseg2 node1 node2 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg3 node2 node3 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg4 node3 node4 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg5 node4 node5 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg6 node5 node6 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg7 node6 node7 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg8 node7 node8 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg9 node8 node9 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg10 node9 node10 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg11 node10 node11 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg12 node11 node12 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg13 node12 node13 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg14 node13 node14 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg15 node14 node15 sky130_fd_pr__res_generic_m5 w=20 l=73.82
rseg16 node15 line_end sky130_fd_pr__res_generic_m5 w=20 l=36.91

* fixed tank capacitance at the coil end
* Most of it is the mos pair, 1.09 to 1.17 pF over the running swing at the three corners, because the mim moves
* 12% and the bank must cover that shift with codes to spare at both ends.
Xcfix line_end vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=14.3 $ 0.23 pf, zero tank phase near code 13 at the typical corner
Xnmoscap vss line_end vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=41 mult=41 $ 0.77 pf inverted at tt, over the upper part of the swing, l = 0.5 to keep the channel's loss low
Xpmoscap vdd line_end vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=41 mult=41 $ 0.77 pf inverted at tt, over the lower part, so the pair stays within 1.0 to 1.25 pf over the rails

* trim bank at the coil end, binary in units of one 28 ff mim and one switch
Xcbank0 line_end bank0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 24 ff a code after the switch parasitic, so the bank covers the mim corners
Xnswitch0 bank0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ 160 ohm per unit, a q near 40 when on
Xcbank1 line_end bank1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=2 mult=2
Xnswitch1 bank1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=2 mult=2
Xcbank2 line_end bank2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=4 mult=4
Xnswitch2 bank2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=4 mult=4
Xcbank3 line_end bank3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=8 mult=8
Xnswitch3 bank3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=8 mult=8
Xcbank4 line_end bank4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=16 mult=16
Xnswitch4 bank4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=16 mult=16

* coil return
Xnret vss coil_ret vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=750 mult=750 $ 110 pf in inversion at mid rail
Xrretup vdd coil_ret vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75 $ 50 kohm, weak mid-rail divider
Xrretdn coil_ret vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75

* enable
* With the line off each receiver's feedback opens and its gate is parked at vdd, so the first stage's nmos holds
* its output low, the tap rests low and no stage conducts. A header in the first stage's pull-up instead cost 1.6%
* of duty and 1.8 codes of detector offset at slow, because it carries the stage's peak current.
Xoffn line_off line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, drives the 17 feedback switches
Xoffp line_off line_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap receivers
Xrx0cc node0 rx0_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.17 pf
Xrx0rfa rx0_amp rx0_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ about 175 kohm in two halves, shorter than the far receiver's against the larger gate
Xrx0rfb rx0_return rx0_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx0swn rx0_feedback line_en rx0_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback switch between the halves, where the node is quiet
Xrx0swp rx0_feedback line_off rx0_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx0hold rx0_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, it only holds the gate against leakage
Xrx0n1 rx0_amp rx0_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2 $ two fingers, l = 0.25 for area: its mismatch sets the falling tap edge
Xrx0p1 rx0_amp rx0_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2 $ two fingers, its mismatch sets the rising tap edge
Xrx0n2 rx0_mid rx0_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ long channel for matching, pulls the rising tap edge
Xrx0p2 rx0_mid rx0_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2 $ same trip point as the first stage
Xrx0n3 tap0 rx0_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ l = 0.25 for matching, pulls the falling tap edge
Xrx0p3 tap0 rx0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p/n ratio for equal edges, drives a clkbuf_4 input and its wire

Xrx1cc node1 rx1_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx1rfa rx1_amp rx1_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx1rfb rx1_return rx1_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx1swn rx1_feedback line_en rx1_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx1swp rx1_feedback line_off rx1_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx1hold rx1_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx1n1 rx1_amp rx1_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx1p1 rx1_amp rx1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx1n2 rx1_mid rx1_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx1p2 rx1_mid rx1_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx1n3 tap1 rx1_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx1p3 tap1 rx1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx2cc node2 rx2_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx2rfa rx2_amp rx2_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx2rfb rx2_return rx2_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx2swn rx2_feedback line_en rx2_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx2swp rx2_feedback line_off rx2_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx2hold rx2_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx2n1 rx2_amp rx2_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx2p1 rx2_amp rx2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx2n2 rx2_mid rx2_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx2p2 rx2_mid rx2_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx2n3 tap2 rx2_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx2p3 tap2 rx2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx3cc node3 rx3_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx3rfa rx3_amp rx3_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx3rfb rx3_return rx3_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx3swn rx3_feedback line_en rx3_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx3swp rx3_feedback line_off rx3_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx3hold rx3_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx3n1 rx3_amp rx3_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx3p1 rx3_amp rx3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx3n2 rx3_mid rx3_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx3p2 rx3_mid rx3_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx3n3 tap3 rx3_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx3p3 tap3 rx3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx4cc node4 rx4_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx4rfa rx4_amp rx4_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx4rfb rx4_return rx4_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx4swn rx4_feedback line_en rx4_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx4swp rx4_feedback line_off rx4_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx4hold rx4_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx4n1 rx4_amp rx4_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx4p1 rx4_amp rx4_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx4n2 rx4_mid rx4_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx4p2 rx4_mid rx4_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx4n3 tap4 rx4_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx4p3 tap4 rx4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx5cc node5 rx5_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx5rfa rx5_amp rx5_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx5rfb rx5_return rx5_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx5swn rx5_feedback line_en rx5_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx5swp rx5_feedback line_off rx5_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx5hold rx5_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx5n1 rx5_amp rx5_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx5p1 rx5_amp rx5_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx5n2 rx5_mid rx5_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx5p2 rx5_mid rx5_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx5n3 tap5 rx5_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx5p3 tap5 rx5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx6cc node6 rx6_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx6rfa rx6_amp rx6_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx6rfb rx6_return rx6_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx6swn rx6_feedback line_en rx6_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx6swp rx6_feedback line_off rx6_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx6hold rx6_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx6n1 rx6_amp rx6_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx6p1 rx6_amp rx6_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx6n2 rx6_mid rx6_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx6p2 rx6_mid rx6_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx6n3 tap6 rx6_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx6p3 tap6 rx6_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx7cc node7 rx7_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx7rfa rx7_amp rx7_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx7rfb rx7_return rx7_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx7swn rx7_feedback line_en rx7_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx7swp rx7_feedback line_off rx7_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx7hold rx7_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx7n1 rx7_amp rx7_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx7p1 rx7_amp rx7_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx7n2 rx7_mid rx7_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx7p2 rx7_mid rx7_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx7n3 tap7 rx7_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx7p3 tap7 rx7_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx8cc node8 rx8_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx8rfa rx8_amp rx8_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx8rfb rx8_return rx8_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx8swn rx8_feedback line_en rx8_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx8swp rx8_feedback line_off rx8_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx8hold rx8_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx8n1 rx8_amp rx8_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx8p1 rx8_amp rx8_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx8n2 rx8_mid rx8_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx8p2 rx8_mid rx8_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx8n3 tap8 rx8_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx8p3 tap8 rx8_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx9cc node9 rx9_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx9rfa rx9_amp rx9_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx9rfb rx9_return rx9_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx9swn rx9_feedback line_en rx9_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx9swp rx9_feedback line_off rx9_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx9hold rx9_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx9n1 rx9_amp rx9_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx9p1 rx9_amp rx9_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx9n2 rx9_mid rx9_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx9p2 rx9_mid rx9_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx9n3 tap9 rx9_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx9p3 tap9 rx9_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx10cc node10 rx10_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx10rfa rx10_amp rx10_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx10rfb rx10_return rx10_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx10swn rx10_feedback line_en rx10_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx10swp rx10_feedback line_off rx10_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx10hold rx10_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx10n1 rx10_amp rx10_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx10p1 rx10_amp rx10_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx10n2 rx10_mid rx10_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx10p2 rx10_mid rx10_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx10n3 tap10 rx10_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx10p3 tap10 rx10_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx11cc node11 rx11_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx11rfa rx11_amp rx11_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx11rfb rx11_return rx11_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx11swn rx11_feedback line_en rx11_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx11swp rx11_feedback line_off rx11_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx11hold rx11_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx11n1 rx11_amp rx11_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx11p1 rx11_amp rx11_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx11n2 rx11_mid rx11_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx11p2 rx11_mid rx11_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx11n3 tap11 rx11_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx11p3 tap11 rx11_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx12cc node12 rx12_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx12rfa rx12_amp rx12_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx12rfb rx12_return rx12_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx12swn rx12_feedback line_en rx12_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx12swp rx12_feedback line_off rx12_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx12hold rx12_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx12n1 rx12_amp rx12_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx12p1 rx12_amp rx12_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx12n2 rx12_mid rx12_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx12p2 rx12_mid rx12_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx12n3 tap12 rx12_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx12p3 tap12 rx12_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx13cc node13 rx13_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx13rfa rx13_amp rx13_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx13rfb rx13_return rx13_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx13swn rx13_feedback line_en rx13_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx13swp rx13_feedback line_off rx13_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx13hold rx13_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx13n1 rx13_amp rx13_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx13p1 rx13_amp rx13_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx13n2 rx13_mid rx13_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx13p2 rx13_mid rx13_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx13n3 tap13 rx13_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx13p3 tap13 rx13_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx14cc node14 rx14_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx14rfa rx14_amp rx14_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx14rfb rx14_return rx14_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx14swn rx14_feedback line_en rx14_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx14swp rx14_feedback line_off rx14_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx14hold rx14_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx14n1 rx14_amp rx14_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx14p1 rx14_amp rx14_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx14n2 rx14_mid rx14_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx14p2 rx14_mid rx14_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx14n3 tap14 rx14_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx14p3 tap14 rx14_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xrx15cc node15 rx15_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrx15rfa rx15_amp rx15_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx15rfb rx15_return rx15_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
Xrx15swn rx15_feedback line_en rx15_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx15swp rx15_feedback line_off rx15_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx15hold rx15_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx15n1 rx15_amp rx15_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
Xrx15p1 rx15_amp rx15_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 m=2 mult=2
Xrx15n2 rx15_mid rx15_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
Xrx15p2 rx15_mid rx15_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2 mult=2
Xrx15n3 tap15 rx15_mid vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xrx15p3 tap15 rx15_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* far receiver for the detector, sized as its replica receiver, which the detector's balance rests on
Xrxfarcc line_end rxfar_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrxfarrfa rxfar_amp rxfar_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ about 210 kohm in two halves against its smaller gate
Xrxfarrfb rxfar_return rxfar_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=15
Xrxfarswn rxfar_feedback line_en rxfar_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrxfarswp rxfar_feedback line_off rxfar_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrxfarhold rxfar_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrxfarn1 rxfar_amp rxfar_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the tap receivers' first cut, single fingers
Xrxfarp1 rxfar_amp rxfar_gate vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ its pull-up sets the rising far edge
Xrxfarn2 rxfar_mid rxfar_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long channel for matching
Xrxfarp2 rxfar_mid rxfar_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same trip point as the first stage
Xrxfarn3 far rxfar_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the arbiter and its load
Xrxfarp3 far rxfar_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tap_array
