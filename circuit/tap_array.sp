.subckt tap_array line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 far line_end
+ trim0 trim1 trim2 trim3 trim4 coil_ret vdd vss

* line segments, top metal 20 um wide at the 75 um tap pitch
rseg0 line node0 sky130_fd_pr__res_generic_m5 w=20 l=37.5 $ half pitch to the first tap
rseg1 node0 node1 sky130_fd_pr__res_generic_m5 w=20 l=75 $ one tap pitch
rseg2 node1 node2 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg3 node2 node3 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg4 node3 node4 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg5 node4 node5 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg6 node5 node6 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg7 node6 node7 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg8 node7 node8 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg9 node8 node9 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg10 node9 node10 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg11 node10 node11 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg12 node11 node12 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg13 node12 node13 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg14 node13 node14 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg15 node14 node15 sky130_fd_pr__res_generic_m5 w=20 l=75
rseg16 node15 line_end sky130_fd_pr__res_generic_m5 w=20 l=37.5

* shield and wire capacitance, 0.9 pf spread along the segments
cwline0 line vss 14.06f
cwline1 node0 vss 42.19f
cwline2 node1 vss 56.25f $ 56 ff per 75 um over the shield
cwline3 node2 vss 56.25f
cwline4 node3 vss 56.25f
cwline5 node4 vss 56.25f
cwline6 node5 vss 56.25f
cwline7 node6 vss 56.25f
cwline8 node7 vss 56.25f
cwline9 node8 vss 56.25f
cwline10 node9 vss 56.25f
cwline11 node10 vss 56.25f
cwline12 node11 vss 56.25f
cwline13 node12 vss 56.25f
cwline14 node13 vss 56.25f
cwline15 node14 vss 56.25f
cwline16 node15 vss 42.19f
cwline17 line_end vss 14.06f

* fixed tank capacitance at the coil end
* Most of it is the mos pair, which moves under 1% over the corners, because the mim moves 12% and the bank
* must cover that shift with codes to spare at both ends.
Xcfix line_end vss sky130_fd_pr__cap_mim_m3_1 w=6 l=13.7 $ 0.17 pf, sets code 16 at 800 mhz
Xnmoscap vss line_end vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=69 $ inverted over the upper part of the swing, short channel for q
Xpmoscap vdd line_end vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=69 $ inverted over the lower part, so the pair stays nearly flat
cwfix line_end vss 10f $ strap from the line end to the tank capacitors

* trim bank at the coil end, binary in units of one 28 ff mim and one switch
Xcbank0 line_end bank0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 24 ff a code after the switch parasitic, so the bank covers the mim corners
Xnswitch0 bank0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ 160 ohm per unit, a q near 40 when on
Xcbank1 line_end bank1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=2
Xnswitch1 bank1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=2
Xcbank2 line_end bank2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=4
Xnswitch2 bank2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=4
Xcbank3 line_end bank3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=8
Xnswitch3 bank3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=8
Xcbank4 line_end bank4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=16
Xnswitch4 bank4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 m=16
cwbank0 bank0 vss 2f $ bank bottom plates
cwbank1 bank1 vss 3f
cwbank2 bank2 vss 4f
cwbank3 bank3 vss 5f
cwbank4 bank4 vss 6f

* coil return
Xnret vss coil_ret vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=750 $ 110 pf in inversion at mid rail
Xrretup vdd coil_ret vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75 $ 50 kohm, weak mid-rail divider
Xrretdn coil_ret vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75
cwret coil_ret vss 20f $ wide return strap to the coil

* tap receivers
Xrx0cc node0 rx0_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 ff, passes about 80% of the line swing to the gate
Xrx0rf rx0_amp rx0_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70 $ about 500 kohm, bias corner far below 800 mhz
Xrx0n1 rx0_amp rx0_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong first stage, so the delay barely depends on the input slope
Xrx0p1 rx0_amp rx0_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ trip point near mid rail
Xrx0n2 rx0_mid rx0_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same ratio as the first stage
Xrx0p2 rx0_mid rx0_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx0n3 tap0 rx0_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives a clkbuf_4 input and its wire
Xrx0p3 tap0 rx0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p/n ratio for equal edges
cwrx0g rx0_gate vss 2f $ coupling capacitor to gate
cwrx0a rx0_amp vss 1f $ local stage nets
cwrx0b rx0_mid vss 1f
cwtap0 tap0 vss 3f $ receiver to its clock buffer

Xrx1cc node1 rx1_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx1rf rx1_amp rx1_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx1n1 rx1_amp rx1_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx1p1 rx1_amp rx1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx1n2 rx1_mid rx1_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx1p2 rx1_mid rx1_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx1n3 tap1 rx1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx1p3 tap1 rx1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx1g rx1_gate vss 2f
cwrx1a rx1_amp vss 1f
cwrx1b rx1_mid vss 1f
cwtap1 tap1 vss 3f

Xrx2cc node2 rx2_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx2rf rx2_amp rx2_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx2n1 rx2_amp rx2_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx2p1 rx2_amp rx2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx2n2 rx2_mid rx2_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx2p2 rx2_mid rx2_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx2n3 tap2 rx2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx2p3 tap2 rx2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx2g rx2_gate vss 2f
cwrx2a rx2_amp vss 1f
cwrx2b rx2_mid vss 1f
cwtap2 tap2 vss 3f

Xrx3cc node3 rx3_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx3rf rx3_amp rx3_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx3n1 rx3_amp rx3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx3p1 rx3_amp rx3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx3n2 rx3_mid rx3_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx3p2 rx3_mid rx3_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx3n3 tap3 rx3_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx3p3 tap3 rx3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx3g rx3_gate vss 2f
cwrx3a rx3_amp vss 1f
cwrx3b rx3_mid vss 1f
cwtap3 tap3 vss 3f

Xrx4cc node4 rx4_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx4rf rx4_amp rx4_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx4n1 rx4_amp rx4_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx4p1 rx4_amp rx4_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx4n2 rx4_mid rx4_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx4p2 rx4_mid rx4_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx4n3 tap4 rx4_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx4p3 tap4 rx4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx4g rx4_gate vss 2f
cwrx4a rx4_amp vss 1f
cwrx4b rx4_mid vss 1f
cwtap4 tap4 vss 3f

Xrx5cc node5 rx5_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx5rf rx5_amp rx5_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx5n1 rx5_amp rx5_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx5p1 rx5_amp rx5_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx5n2 rx5_mid rx5_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx5p2 rx5_mid rx5_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx5n3 tap5 rx5_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx5p3 tap5 rx5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx5g rx5_gate vss 2f
cwrx5a rx5_amp vss 1f
cwrx5b rx5_mid vss 1f
cwtap5 tap5 vss 3f

Xrx6cc node6 rx6_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx6rf rx6_amp rx6_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx6n1 rx6_amp rx6_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx6p1 rx6_amp rx6_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx6n2 rx6_mid rx6_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx6p2 rx6_mid rx6_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx6n3 tap6 rx6_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx6p3 tap6 rx6_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx6g rx6_gate vss 2f
cwrx6a rx6_amp vss 1f
cwrx6b rx6_mid vss 1f
cwtap6 tap6 vss 3f

Xrx7cc node7 rx7_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx7rf rx7_amp rx7_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx7n1 rx7_amp rx7_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx7p1 rx7_amp rx7_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx7n2 rx7_mid rx7_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx7p2 rx7_mid rx7_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx7n3 tap7 rx7_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx7p3 tap7 rx7_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx7g rx7_gate vss 2f
cwrx7a rx7_amp vss 1f
cwrx7b rx7_mid vss 1f
cwtap7 tap7 vss 3f

Xrx8cc node8 rx8_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx8rf rx8_amp rx8_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx8n1 rx8_amp rx8_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx8p1 rx8_amp rx8_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx8n2 rx8_mid rx8_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx8p2 rx8_mid rx8_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx8n3 tap8 rx8_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx8p3 tap8 rx8_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx8g rx8_gate vss 2f
cwrx8a rx8_amp vss 1f
cwrx8b rx8_mid vss 1f
cwtap8 tap8 vss 3f

Xrx9cc node9 rx9_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx9rf rx9_amp rx9_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx9n1 rx9_amp rx9_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx9p1 rx9_amp rx9_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx9n2 rx9_mid rx9_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx9p2 rx9_mid rx9_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx9n3 tap9 rx9_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx9p3 tap9 rx9_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx9g rx9_gate vss 2f
cwrx9a rx9_amp vss 1f
cwrx9b rx9_mid vss 1f
cwtap9 tap9 vss 3f

Xrx10cc node10 rx10_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx10rf rx10_amp rx10_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx10n1 rx10_amp rx10_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx10p1 rx10_amp rx10_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx10n2 rx10_mid rx10_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx10p2 rx10_mid rx10_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx10n3 tap10 rx10_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx10p3 tap10 rx10_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx10g rx10_gate vss 2f
cwrx10a rx10_amp vss 1f
cwrx10b rx10_mid vss 1f
cwtap10 tap10 vss 3f

Xrx11cc node11 rx11_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx11rf rx11_amp rx11_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx11n1 rx11_amp rx11_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx11p1 rx11_amp rx11_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx11n2 rx11_mid rx11_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx11p2 rx11_mid rx11_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx11n3 tap11 rx11_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx11p3 tap11 rx11_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx11g rx11_gate vss 2f
cwrx11a rx11_amp vss 1f
cwrx11b rx11_mid vss 1f
cwtap11 tap11 vss 3f

Xrx12cc node12 rx12_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx12rf rx12_amp rx12_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx12n1 rx12_amp rx12_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx12p1 rx12_amp rx12_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx12n2 rx12_mid rx12_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx12p2 rx12_mid rx12_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx12n3 tap12 rx12_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx12p3 tap12 rx12_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx12g rx12_gate vss 2f
cwrx12a rx12_amp vss 1f
cwrx12b rx12_mid vss 1f
cwtap12 tap12 vss 3f

Xrx13cc node13 rx13_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx13rf rx13_amp rx13_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx13n1 rx13_amp rx13_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx13p1 rx13_amp rx13_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx13n2 rx13_mid rx13_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx13p2 rx13_mid rx13_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx13n3 tap13 rx13_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx13p3 tap13 rx13_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx13g rx13_gate vss 2f
cwrx13a rx13_amp vss 1f
cwrx13b rx13_mid vss 1f
cwtap13 tap13 vss 3f

Xrx14cc node14 rx14_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx14rf rx14_amp rx14_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx14n1 rx14_amp rx14_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx14p1 rx14_amp rx14_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx14n2 rx14_mid rx14_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx14p2 rx14_mid rx14_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx14n3 tap14 rx14_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx14p3 tap14 rx14_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx14g rx14_gate vss 2f
cwrx14a rx14_amp vss 1f
cwrx14b rx14_mid vss 1f
cwtap14 tap14 vss 3f

Xrx15cc node15 rx15_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrx15rf rx15_amp rx15_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrx15n1 rx15_amp rx15_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrx15p1 rx15_amp rx15_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrx15n2 rx15_mid rx15_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrx15p2 rx15_mid rx15_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrx15n3 tap15 rx15_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx15p3 tap15 rx15_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrx15g rx15_gate vss 2f
cwrx15a rx15_amp vss 1f
cwrx15b rx15_mid vss 1f
cwtap15 tap15 vss 3f

* far receiver, the same circuit for the detector
Xrxfarcc line_end rxfar_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrxfarrf rxfar_amp rxfar_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=70
Xrxfarn1 rxfar_amp rxfar_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrxfarp1 rxfar_amp rxfar_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xrxfarn2 rxfar_mid rxfar_amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrxfarp2 rxfar_mid rxfar_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrxfarn3 far rxfar_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrxfarp3 far rxfar_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwrxfarg rxfar_gate vss 2f
cwrxfara rxfar_amp vss 1f
cwrxfarb rxfar_mid vss 1f
cwfar far vss 3f $ short run to the detector

.ends tap_array
