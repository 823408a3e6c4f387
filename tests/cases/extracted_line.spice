* two metal resistor segments, written for the tests of layout/extracted.py
.subckt line_pair line node0 line_end gate vss
R0 line node0 sky130_fd_pr__res_generic_m5 w=20 l=36.91
R1 node0 line_end sky130_fd_pr__res_generic_m5 w=20 l=73.82
C0 line vss 1e-15
C1 near_body line 4e-16
C2 near_body node0 4e-16
C3 near_body vss 10f
C4 near_body gate 2e-15
C5 far_body node0 4e-16
C6 far_body vss 6e-15
C7 far_body near_body 8e-16
Rfloat0 near_body 0 1e15
Rfloat1 far_body 0 1e15
.ends line_pair
