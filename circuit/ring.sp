.subckt ring vreg band0 band1 band2 outp outn vdd vss

* stage 1
Xup1p stage1p outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=4 $ lvt for overdrive at vreg 0.8 v, l at its minimum, 24 um sets about 1.3 ma at 800 mhz
Xdn1p stage1p outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ lvt for the same low-rail drive, l twice the minimum for flicker noise
Xup1n stage1n outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=4 $ matches xup1p
Xdn1n stage1n outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ matches xdn1p
Xkup1p stage1p stage1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ a quarter of the inverter, holds the two sides in antiphase without stalling the edge
Xkdn1p stage1p stage1n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ about a fifth of the inverter pull-down, same role
Xkup1n stage1n stage1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xkup1p
Xkdn1n stage1n stage1p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ matches xkdn1p

* stage 2
Xup2p stage2p stage1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=4 $ matches xup1p
Xdn2p stage2p stage1p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ matches xdn1p
Xup2n stage2n stage1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=4 $ matches xup1p
Xdn2n stage2n stage1n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ matches xdn1p
Xkup2p stage2p stage2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xkup1p
Xkdn2p stage2p stage2n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ matches xkdn1p
Xkup2n stage2n stage2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xkup1p
Xkdn2n stage2n stage2p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ matches xkdn1p

* stage 3
Xup3p outp stage2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=4 $ matches xup1p
Xdn3p outp stage2p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ matches xdn1p
Xup3n outn stage2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=4 $ matches xup1p
Xdn3n outn stage2n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ matches xdn1p
Xkup3p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xkup1p
Xkdn3p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ matches xkdn1p
Xkup3n outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xkup1p
Xkdn3n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ matches xkdn1p

* band select, inverted so that code 0 connects every capacitor
Xbup0 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
Xbdn0 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level, small
Xbup1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbup0
Xbdn1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xbdn0
Xbup2 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbup0
Xbdn2 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xbdn0

* band capacitors
* The switch sits on the ground side, so it always has the full vdd gate drive,
* and an open switch leaves only its junction in series with the capacitor.
* A resistor across each switch holds the open plate at vss, which a floating
* plate would reach only through the junction's leakage, over microseconds.
* The level is vss rather than vdd, where the plate would swing about half the
* ring's swing above the rail across the off switch.
Xcstage1p0 stage1p stage1p_cap0 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75 $ 28 fF, seven of these span the bands at every corner
Xsstage1p0 stage1p_cap0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 270 ohm, rc well under the stage delay
Xrstage1p0 stage1p_cap0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.3 $ 100 k, 3 ns with its plate, and 14 times the capacitor's reactance at 800 mhz so that an open capacitor stays open
Xcstage1p1 stage1p stage1p_cap1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 56 fF, twice the unit
Xsstage1p1 stage1p_cap1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ twice xsstage1p0 for twice the capacitor
Xrstage1p1 stage1p_cap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.54 $ 50 k, the same 3 ns with twice the plate
Xcstage1p2 stage1p stage1p_cap2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 112 fF, four times the unit
Xsstage1p2 stage1p_cap2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ four times xsstage1p0
Xrstage1p2 stage1p_cap2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.17 $ 25 k, the same 3 ns with four times the plate
Xcstage1n0 stage1n stage1n_cap0 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75 $ matches xcstage1p0
Xsstage1n0 stage1n_cap0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsstage1p0
Xrstage1n0 stage1n_cap0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.3 $ matches xrstage1p0
Xcstage1n1 stage1n stage1n_cap1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ matches xcstage1p1
Xsstage1n1 stage1n_cap1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xsstage1p1
Xrstage1n1 stage1n_cap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.54 $ matches xrstage1p1
Xcstage1n2 stage1n stage1n_cap2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matches xcstage1p2
Xsstage1n2 stage1n_cap2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ matches xsstage1p2
Xrstage1n2 stage1n_cap2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.17 $ matches xrstage1p2
Xcstage2p0 stage2p stage2p_cap0 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75 $ matches xcstage1p0
Xsstage2p0 stage2p_cap0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsstage1p0
Xrstage2p0 stage2p_cap0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.3 $ matches xrstage1p0
Xcstage2p1 stage2p stage2p_cap1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ matches xcstage1p1
Xsstage2p1 stage2p_cap1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xsstage1p1
Xrstage2p1 stage2p_cap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.54 $ matches xrstage1p1
Xcstage2p2 stage2p stage2p_cap2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matches xcstage1p2
Xsstage2p2 stage2p_cap2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ matches xsstage1p2
Xrstage2p2 stage2p_cap2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.17 $ matches xrstage1p2
Xcstage2n0 stage2n stage2n_cap0 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75 $ matches xcstage1p0
Xsstage2n0 stage2n_cap0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsstage1p0
Xrstage2n0 stage2n_cap0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.3 $ matches xrstage1p0
Xcstage2n1 stage2n stage2n_cap1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ matches xcstage1p1
Xsstage2n1 stage2n_cap1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xsstage1p1
Xrstage2n1 stage2n_cap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.54 $ matches xrstage1p1
Xcstage2n2 stage2n stage2n_cap2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matches xcstage1p2
Xsstage2n2 stage2n_cap2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ matches xsstage1p2
Xrstage2n2 stage2n_cap2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.17 $ matches xrstage1p2
Xcoutp0 outp outp_cap0 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75 $ matches xcstage1p0
Xsoutp0 outp_cap0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsstage1p0
Xroutp0 outp_cap0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.3 $ matches xrstage1p0
Xcoutp1 outp outp_cap1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ matches xcstage1p1
Xsoutp1 outp_cap1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xsstage1p1
Xroutp1 outp_cap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.54 $ matches xrstage1p1
Xcoutp2 outp outp_cap2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matches xcstage1p2
Xsoutp2 outp_cap2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ matches xsstage1p2
Xroutp2 outp_cap2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.17 $ matches xrstage1p2
Xcoutn0 outn outn_cap0 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75 $ matches xcstage1p0
Xsoutn0 outn_cap0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsstage1p0
Xroutn0 outn_cap0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.3 $ matches xrstage1p0
Xcoutn1 outn outn_cap1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ matches xcstage1p1
Xsoutn1 outn_cap1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ matches xsstage1p1
Xroutn1 outn_cap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.54 $ matches xrstage1p1
Xcoutn2 outn outn_cap2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matches xcstage1p2
Xsoutn2 outn_cap2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ matches xsstage1p2
Xroutn2 outn_cap2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.17 $ matches xrstage1p2

* wire loads
cwstage1p stage1p vss 4f $ stage to stage and its capacitor bank
cwstage1n stage1n vss 4f $ stage to stage and its capacitor bank
cwstage2p stage2p vss 4f $ stage to stage and its capacitor bank
cwstage2n stage2n vss 4f $ stage to stage and its capacitor bank
cwoutp outp vss 8f $ stage 1 input and the run to the buffer
cwoutn outn vss 8f $ stage 1 input and the run to the buffer
cwstage1p_cap0 stage1p_cap0 vss 0.5f $ capacitor to switch
cwstage1p_cap1 stage1p_cap1 vss 0.5f $ capacitor to switch
cwstage1p_cap2 stage1p_cap2 vss 0.5f $ capacitor to switch
cwstage1n_cap0 stage1n_cap0 vss 0.5f $ capacitor to switch
cwstage1n_cap1 stage1n_cap1 vss 0.5f $ capacitor to switch
cwstage1n_cap2 stage1n_cap2 vss 0.5f $ capacitor to switch
cwstage2p_cap0 stage2p_cap0 vss 0.5f $ capacitor to switch
cwstage2p_cap1 stage2p_cap1 vss 0.5f $ capacitor to switch
cwstage2p_cap2 stage2p_cap2 vss 0.5f $ capacitor to switch
cwstage2n_cap0 stage2n_cap0 vss 0.5f $ capacitor to switch
cwstage2n_cap1 stage2n_cap1 vss 0.5f $ capacitor to switch
cwstage2n_cap2 stage2n_cap2 vss 0.5f $ capacitor to switch
cwoutp_cap0 outp_cap0 vss 0.5f $ capacitor to switch
cwoutp_cap1 outp_cap1 vss 0.5f $ capacitor to switch
cwoutp_cap2 outp_cap2 vss 0.5f $ capacitor to switch
cwoutn_cap0 outn_cap0 vss 0.5f $ capacitor to switch
cwoutn_cap1 outn_cap1 vss 0.5f $ capacitor to switch
cwoutn_cap2 outn_cap2 vss 0.5f $ capacitor to switch
cwband0_b band0_b vss 10f $ runs past all six banks
cwband1_b band1_b vss 10f $ runs past all six banks
cwband2_b band2_b vss 10f $ runs past all six banks

.ends ring
