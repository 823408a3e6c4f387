.subckt detector replica far det_early line_en vdd vss

* enable, as in the tap array
Xoffn line_off line_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoffp line_off line_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica receiver, a copy of a tap receiver with the drawn receiver's wiring
Xrxrepcc replica rxrep_gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ as the tap receivers
Xrxreprfa rxrep_amp rxrep_feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=15
Xrxreprfb rxrep_return rxrep_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=15
Xrxrepswn rxrep_feedback line_en rxrep_return vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrxrepswp rxrep_feedback line_off rxrep_return vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrxrephold rxrep_gate line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrxrepn1 rxrep_amp rxrep_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrxrepp1 rxrep_amp rxrep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98
Xrxrepn2 rxrep_mid rxrep_amp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrxrepp2 rxrep_mid rxrep_amp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xrxrepn3 rep rxrep_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xrxrepp3 rep rxrep_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwrxrepg rxrep_gate vss 9.8f $ as the drawn far receiver's gate, to the supplies and the enable tracks
cwrxrepc replica rxrep_gate 10.1f $ and the coupling capacitor's fringe to its input
cwrxrepga rxrep_gate rxrep_amp 1.8f $ its stage nets and their couplings, also as drawn
cwrxrepa rxrep_amp vss 14.2f
cwrxrepam rxrep_amp rxrep_mid 1.9f
cwrxrepb rxrep_mid vss 10.4f
cwrxrepf rxrep_feedback vss 2.1f
cwrxrepr rxrep_return vss 1.9f
cwrxrepfr rxrep_feedback rxrep_return 1.6f
cwrep rep vss 5.8f $ same run as the far output
cwrepm rep rxrep_mid 1.8f

* arbiter, both inputs on the a pins so that it is symmetric
Xarbfar far qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xarbrep rep q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

* equal loads on both halves, and about 13 ff more on the far input
* The replica node lags the line at resonance behind the replica receiver's input load, so the far edge needs that
* much more load to meet the replica edge at zero tank phase. The far receiver is slower on the line's smaller swing
* at slow, so that corner wants less load than the others: 2.3 um a side left tt 2.2 codes high, and 2.8 um left
* slow 3.6 codes low with the fixed mim 1.5 um narrower.
Xloadfar far vss vss vdd vdd far_load sky130_fd_sc_hd__inv_1
Xcfar far vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
Xloadqb qb vss vss vdd vdd qb_load sky130_fd_sc_hd__inv_1
Xsense q vss vss vdd vdd early sky130_fd_sc_hd__inv_1

* Capture clock, the replica edge delayed by ten inverters (230 to 360 ps from fast to slow). With four the flop
* sampled the arbiter before it had resolved and read late until the far edge led by 6 to 31 ps. The latch holds
* its decision until the first input falls, about 600 ps after the replica edge.
Xdelay1 rep vss vss vdd vdd delay1 sky130_fd_sc_hd__inv_1
Xdelay2 delay1 vss vss vdd vdd delay2 sky130_fd_sc_hd__inv_1
Xdelay3 delay2 vss vss vdd vdd delay3 sky130_fd_sc_hd__inv_1
Xdelay4 delay3 vss vss vdd vdd delay4 sky130_fd_sc_hd__inv_1
Xdelay5 delay4 vss vss vdd vdd delay5 sky130_fd_sc_hd__inv_1
Xdelay6 delay5 vss vss vdd vdd delay6 sky130_fd_sc_hd__inv_1
Xdelay7 delay6 vss vss vdd vdd delay7 sky130_fd_sc_hd__inv_1
Xdelay8 delay7 vss vss vdd vdd delay8 sky130_fd_sc_hd__inv_1
Xdelay9 delay8 vss vss vdd vdd delay9 sky130_fd_sc_hd__inv_1
Xdelay10 delay9 vss vss vdd vdd capture sky130_fd_sc_hd__inv_1
Xflop capture early vss vss vdd vdd det_early sky130_fd_sc_hd__dfxtp_1

* wire loads
cwq q vss 1f $ arbiter cross wiring
cwqb qb vss 1f
cwearly early vss 1f $ local
cwcapture capture vss 2f $ local
cwdet det_early vss 5f $ to the control logic

.ends detector
