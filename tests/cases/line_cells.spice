.subckt line_driver clk line_en line replica vdd vss
Xnout line drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=8
.ends line_driver
