.subckt pfd ref fb up upb dn dnb vdd vss

* state flip-flops
xref_flop ref vdd reset_b vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
xfb_flop fb vdd reset_b vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1

* reset path
* the delay keeps up and dn on together for at least 150 ps at zero error, so the pump
* switches fully and there is no dead zone
xreset_nand up_q dn_q vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
xreset_delay both_b vss vss vdd vdd reset_mid sky130_fd_sc_hd__clkdlybuf4s18_1 $ about 160 ps at tt
xreset_buffer reset_mid vss vss vdd vdd reset_b sky130_fd_sc_hd__buf_1 $ brings the delay to about 250 ps at tt, 200 ps at ff

* up outputs
* after the restoring pair, upb goes through a pass gate and one inverter and up through two
* inverters, so both outputs have the same depth and the pump sees equal upb and dn widths
xup_restore1_n up_qbar up_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the flop
xup_restore1_p up_qbar up_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xup_restore2_n up_buf up_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same sharp edge into both branches at every corner
xup_restore2_p up_buf up_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos
xup_inv_n up_inv up_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay close to the pass gate beside it
xup_inv_p up_inv up_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xup_pass_n up_buf vdd up_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries the falling edge
xup_pass_p up_buf vss up_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ carries the rising edge, twice the nmos
xup_drive_n up up_inv vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ about 6 fF of pump switch and route
xup_drive_p up up_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos
xupb_drive_n upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ set with the pmos for upb low width equal to dn high width at all corners
xupb_drive_p upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ set with the nmos for upb low width equal to dn high width at all corners

* dn outputs, a copy of the up side
xdn_restore1_n dn_qbar dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as on the up side
xdn_restore1_p dn_qbar dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as on the up side
xdn_restore2_n dn_buf dn_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as on the up side
xdn_restore2_p dn_buf dn_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ as on the up side
xdn_inv_n dn_inv dn_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as on the up side
xdn_inv_p dn_inv dn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as on the up side
xdn_pass_n dn_buf vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as on the up side
xdn_pass_p dn_buf vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as on the up side
xdn_drive_n dn dn_inv vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as on the up side
xdn_drive_p dn dn_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ as on the up side
xdnb_drive_n dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ as on the up side
xdnb_drive_p dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as on the up side

* wire loads
cw_ref ref vss 3f $ input pin and local route
cw_fb fb vss 3f $ input pin and local route
cw_up_q up_q vss 1f $ flop output to nand and restore
cw_dn_q dn_q vss 1f $ flop output to nand and restore
cw_both_b both_b vss 0.5f $ local
cw_reset_mid reset_mid vss 0.5f $ local
cw_reset_b reset_b vss 2f $ across to both flops
cw_up_qbar up_qbar vss 0.5f $ local
cw_up_buf up_buf vss 1f $ both branches
cw_up_inv up_inv vss 0.5f $ local
cw_up_pass up_pass vss 0.5f $ local
cw_dn_qbar dn_qbar vss 0.5f $ local
cw_dn_buf dn_buf vss 1f $ both branches
cw_dn_inv dn_inv vss 0.5f $ local
cw_dn_pass dn_pass vss 0.5f $ local
cw_up up vss 1f $ output pin, route to the pump is in its load
cw_upb upb vss 1f $ output pin, route to the pump is in its load
cw_dn dn vss 1f $ output pin, route to the pump is in its load
cw_dnb dnb vss 1f $ output pin, route to the pump is in its load

.ends pfd
