.subckt cml2cmos inp inn clk vdd vss

* tail bias
Xrbias vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ about 88 kohm, 11 uA reference
Xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for mirror accuracy
XntailA tailA nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ 1:16, about 160 uA, wide for a low saturation voltage at vreg 0.8 v
XntailB tailB nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ matches xntaila

* Two mirror-loaded pairs with swapped inputs give complementary outputs whose
* slow mirror-side edges land on opposite clock edges, so the latch below
* averages them and the duty stays centred as the tail current moves with vreg.
XnAd mirA inp tailA vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low vt keeps the pair on at vreg 0.8 v, about 8 ff a side with miller
XnAo ampA inn tailA vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xnad
XpAd mirA mirA vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel keeps the mirror pole fast
XpAo ampA mirA vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpad
XnBd mirB inn tailB vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror image of pair a
XnBo ampB inp tailB vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror image of pair a
XpBd mirB mirB vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror image of pair a
XpBo ampB mirB vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror image of pair a

* first inverters
XnA1 ampAb ampA vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, halves the duty spread from threshold mismatch
XpA1 ampAb ampA vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid rail
XnB1 ampBb ampB vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xna1
XpB1 ampBb ampB vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpa1

* edge-averaging latch
XnXA ampBb ampAb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to xna1, pulls each edge midway between the two paths
XpXA ampBb ampAb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ under half of xpa1, weak enough to flip on every edge
XnXB ampAb ampBb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xnxa
XpXB ampAb ampBb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xpxa

* clock driver and its dummy
XnA2 clk ampAb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives about 35 ff of clock load
XpA2 clk ampAb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ p/n ratio for equal edges
XnB2 clkb ampBb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ dummy, loads ampbb like ampab
XpB2 clkb ampBb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ dummy, loads ampbb like ampab

* wire loads
cwtailA tailA vss 1f $ short local net
cwtailB tailB vss 1f $ short local net
cwmirA mirA vss 1f $ short local net
cwmirB mirB vss 1f $ short local net
cwampA ampA vss 2f $ pair to first inverter
cwampB ampB vss 2f $ pair to first inverter
cwampAb ampAb vss 2f $ across the latch
cwampBb ampBb vss 2f $ across the latch
cwclkb clkb vss 2f $ dummy output stub

.ends cml2cmos
