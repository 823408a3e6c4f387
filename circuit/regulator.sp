.subckt regulator vctrl vreg vdd vss

* constant-gm bias
* The cell runs in weak inversion, so its current is PTAT and the input pair keeps a gm near 1/R of xrgm.
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ unit side of the cell, about 8 uA
xmk ncore nref nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ four times xmref, sets the ln(4) drop across xrgm
xrgm nsrc vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2.1 $ 6.6 kohm, its negative tempco raises gm when hot where the pass device is slowest
xmpref ncore ncore vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ long channel for an accurate 1:1 mirror
xmp1 nref ncore vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ matches xmpref
xmnb1 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ two units, so pbias settles quickly under the gates of the folding sources
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ two units of every pmos source, l=2 like the folding sources

* start-up
* A leak from vdd into nref carried about a third of the reference's supply sensitivity, so the cell is started
* by a switch that turns off once nref is up, as in the charge pump.
xmsp1 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsp2 start vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xmsp1, two in series because l=20 has no model at ss, 105 c
xmsn start nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once nref is up
xms ncore start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only has to leave the zero-current state

* follower bias filter
* The follower source copies pbias seven times, and the bias cell was the largest noise source above 3 MHz,
* so its gate is filtered above 400 kHz.
* A fifth of the capacitance on pfilter returns to vss. Above the corner the follower current then follows supply
* ripple and lifts the pass gate by the part that the output conductance of the pass device needs, which adds
* about 10 dB to the psrr at 1 MHz.
xrfilter pbias pfilter vss sky130_fd_pr__res_xhigh_po_0p35 l=14 $ 100 kohm, with the gate of xmfols about 4 pF
xcfilter pfilter vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36 m=1 $ 2.6 pF
xcfilterg pfilter vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 $ 0.8 pF, sets the ripple fed forward

* nmos cascode bias
xmpb2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ one unit current
xrncas ncas ndiode vss sky130_fd_pr__res_xhigh_po_0p35 l=5.6 $ about 0.33 V above the diode, room for the degenerated mirror below
xmncb ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ near the current density of the nmos cascodes

* input pair
* The tail gate hangs off nref through a resistor, so its 3 pF does not slow the start of the bias cell.
xrtail nref ntail vss sky130_fd_pr__res_xhigh_po_0p35 l=14 $ 100 kohm
xmtail tail ntail vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=72 $ 36 units, about 300 uA, the pair sets the thermal noise floor
xmin1 folda vreg tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 $ lvt and weak inversion keep the tail saturated at vctrl 0.8 V, 240 um gives about 3.2 mS
xmin2 foldb vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 $ matches xmin1, its gate is the only load on vctrl, about 0.2 pF

* folded cascode
* The folding nodes face vctrl through the overlap of the input pair, so nothing that sets them may follow vdd.
* The pmos cascodes sit in wells of their own with their gates on nref.
xmfa folda pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=23 $ 23 units, leaves about 36 uA for the cascode, l=2 cuts the gm and the noise per current by a third
xmfb foldb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=23 $ matches xmfa
xmca mirror nref folda folda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ lvt puts folda near 1.3 V with its gate on nref, wide for a low-impedance folding node
xmcb drive nref foldb foldb sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ matches xmca
xmnca mirror ncas mira vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ cascode, lets drive fall to 0.4 V
xmncd drive ncas mirb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ matches xmnca
xmma mira mirror msa vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ short channel keeps the mirror pole near 1 GHz
xmmb mirb mirror msb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ matches xmma
* The mirror flicker noise dominated the output noise, so it is degenerated at low frequency and bypassed above 50 MHz to keep its pole.
xrdega msa vss vss sky130_fd_pr__res_high_po_0p35 l=1.8 $ about 2 kohm, 0.1 V drop
xrdegb msb vss vss sky130_fd_pr__res_high_po_0p35 l=1.8 $ matches xrdega
xcdega msa vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=1 $ 1.2 pF
xcdegb msb vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=1 $ matches xcdega

* lead-lag network
* It returns to vdd, not vss, so the drive node and the pass gate follow supply ripple.
* The zero sits near 5 MHz, a quarter of the light-load crossover, which holds the closed-loop peaking near
* 1 dB, because the peaking adds straight to the output noise.
xrlead drive lead sky130_fd_pr__res_generic_po w=1 l=23 $ 1.2 kohm sets the mid-band gain with the pair, positive tempco trims it down when cold
xclead vdd lead vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=141 $ 26 pF, lvt so it stays inverted over the drive range, a quarter of the area of mim

* pass gate driver
xmfol vss drive gate gate sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 $ own well on its source, lvt and wide for a small drop, keeps drive above 0.4 V at 4 mA
xmfols gate pfilter vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14 $ fourteen units, about 115 uA, sets the gate pole for 58 degrees at 4 mA

* pass device
xmpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=160 $ 4 mA at 0.41 V drop in the slow corner, l=0.18 for an intrinsic gain near 15

* output decoupling
* The lead capacitor is large for the noise and the folded cascode slews it slowly, so the decoupling is sized
* to carry the first 20 ns of a 3.5 mA load step.
xcout vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF placed straight on vreg for the 800 MHz load current, over the mos capacitor
xmcap vss damp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1920 $ 150 pF at 1.05 V, inverted above 0.8 V
* The series resistor puts a zero near 130 MHz, which holds the phase margin at 4 mA load.
xrdamp vreg damp sky130_fd_pr__res_generic_po w=14 l=2.3 $ 8 ohm

* wire loads
cwgate gate vss 20f $ pass gate bus across 160 fingers
cwreg vreg vss 50f $ output strap to the ring
cwdrive drive vss 5f
cwlead lead vss 20f $ strap across the lead capacitor array
cwfilter pfilter vss 5f
cwnref nref vss 5f $ bias rail to the cascodes
cwfold foldb vss 8f
cwfolda folda vss 8f
cwtail tail vss 6f $ common source of the 96 pair fingers
cwin vctrl vss 8f $ input from the loop filter
.ends regulator
