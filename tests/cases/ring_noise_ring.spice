* a ring of six nodes with one pull-down each, for the ring's noise bookkeeping
.subckt ring vreg band0 band1 band2 outp outn vdd vss
Xa stage1p outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
Xb stage1n outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
Xc stage2p stage1p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
Xd stage2n stage1n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
Xe outp stage2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
Xf outn stage2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
Xs cap band0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends ring
