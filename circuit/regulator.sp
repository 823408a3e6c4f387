.subckt regulator vctrl vreg vdd vss

* constant-gm bias
* The cell runs in weak inversion, so its current is PTAT and the input pair keeps a gm near 1/R of xrgm.
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ unit side of the cell, about 8 uA
xmk ncore nref nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ four times xmref, sets the ln(4) drop across xrgm
xrgm nsrc vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2.5 $ 7.9 kohm, its negative tempco raises gm when hot where the pass device is slowest
xmpref ncore ncore vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ long channel for an accurate 1:1 mirror
xmp1 nref ncore vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ matches xmpref
* The leak keeps the cell out of its zero-current state at power-up.
xrstart vdd nref vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ 1.3 Mohm, under 1 uA, small against the reference
xmnb1 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ copy of xmref for the pmos side
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ unit of every pmos source

* cascode biases
xmnb2 pcas nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ one unit current
xrpcas pdiode pcas vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ about 0.4 V below the diode, drain room for the folding sources
xmpcb pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ near the current density of the pmos cascodes
xmpb2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ one unit current
xrncas ncas ndiode vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ about 0.3 V above the diode, room for the degenerated mirror below
xmncb ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ near the current density of the nmos cascodes

* input pair
xmtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ five units, about 42 uA
xmin1 folda vreg tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ lvt and weak inversion keep the tail saturated at vctrl 0.8 V, 20 um2 for flicker
xmin2 foldb vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ matches xmin1, its gate is the only load on vctrl

* folded cascode
xmfa folda pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ eight units, leaves about 45 uA for the cascode so the folding node stays fast
xmfb foldb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ matches xmfa
xmca mirror pcas folda vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ wide for a low-impedance folding node
xmcb drive pcas foldb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ matches xmca
xmnca mirror ncas mira vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ cascode, lets drive fall to 0.3 V
xmncd drive ncas mirb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ matches xmnca
xmma mira mirror msa vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ short channel keeps the mirror pole near 1 GHz
xmmb mirb mirror msb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ matches xmma
* The mirror flicker noise dominated the output noise, so it is degenerated at low frequency and bypassed above 50 MHz to keep its pole.
xrdega msa vss vss sky130_fd_pr__res_high_po_0p35 l=1.8 $ about 2 kohm, 0.12 V drop
xrdegb msb vss vss sky130_fd_pr__res_high_po_0p35 l=1.8 $ matches xrdega
xcdega msa vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=1 $ 1.2 pF
xcdegb msb vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=1 $ matches xcdega

* lead-lag network
* It returns to vdd, not vss, so the drive node and the pass gate follow supply ripple.
xrlead drive lead sky130_fd_pr__res_generic_po w=1 l=81 $ 4.1 kohm sets the mid-band gain, positive tempco trims it down when cold
xclead lead vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36 m=2 $ 5.2 pF, integrator corner near 7 MHz, sets the gain at 1 MHz for the psrr

* pass gate driver
xmfol vss drive gate gate sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 $ own well on its source, lvt and wide for a small drop, keeps drive above 0.4 V at 4 mA
xmfols gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 $ twelve units, about 100 uA, sets the gate pole

* pass device
xmpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=160 $ 4 mA at 0.41 V drop in the slow corner, l=0.18 for an intrinsic gain near 15

* output decoupling
xcout vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 $ 20 pF placed straight on vreg for the 800 MHz load current
xmcap vss damp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=960 $ 80 pF, inverted above 0.8 V
* The series resistor puts a zero near 180 MHz, which holds the phase margin at 4 mA load.
xrdamp vreg damp sky130_fd_pr__res_generic_po w=10 l=2.3 $ 11 ohm

* wire loads
cwgate gate vss 20f $ pass gate bus across 160 fingers
cwreg vreg vss 50f $ output strap to the ring
cwdrive drive vss 5f
cwfold foldb vss 5f
cwfolda folda vss 5f
cwtail tail vss 3f
cwin vctrl vss 5f $ input from the loop filter
.ends regulator
