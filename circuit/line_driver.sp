.subckt line_driver clk line_en line replica vdd vss

* enable gate, holds the line high when line_en is low
Xnen1 gated clk stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, light load on clk
Xnen2 stack line_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen1 gated clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 3 ff on clk
Xpen2 gated line_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* predriver
Xnpre drive gated vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of about 4 into the output pair
Xppre drive gated vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* output stage, eight fingers of the replica unit
Xnout line drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ 374 ohm on in triode at tt
Xpout line drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ four times the width for about the same, 392 ohm at tt

* replica, two fingers of the output stage into a kit resistor
Xnrep replica drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ 1:4 of xnout, so that its node stays fast against the replica receiver's 0.17 pf coupling capacitor
Xprep replica drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 1:4 of xpout
Xrrepa replica replica_return vss sky130_fd_pr__res_high_po_0p35 l=3.4 $ 4.35 kohm each at tt, the pair's 2.17 kohm is about seven times the tank's 321 ohm at resonance
Xrrepb replica replica_return vss sky130_fd_pr__res_high_po_0p35 l=3.4
Xcrep replica vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 ff, the smallest mim, adds the lag that the far receiver's slower edge on the line's sine needs

* replica load return
* The load returns to a decoupled node instead of a divider across the supply, which drew 0.21 mA at tt. The node
* settles at the mean of the replica (0.77 to 0.95 V over the corners) with a time constant of 19 to 50 ns, so a
* run that starts the line must also start this node near that mean.
Xcreturn replica_return vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf, 49 ohm at 800 mhz against the 2.17 kohm load; 1.8 pf moved the replica edge by 3.6 ps at tt

* wire loads
cwgated gated vss 2f $ gate to predriver
cwdrive drive vss 4f $ predriver to output and replica
cwline line vss 10f $ output strap to the line
cwreplica replica vss 3f $ replica to detector

.ends line_driver
