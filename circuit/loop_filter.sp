.subckt loop_filter vctrl vdd vss
* zero near 480 khz and crossover 1.25 to 1.5 mhz, which put the closed loop near 2 mhz on the chosen band's gain
* c1/c2 near 50 still leaves about 60 degrees, and the larger c2 halves the step that each pump pulse puts on vctrl
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1 l=17.5 $ 6.1 kohm, the pump's reference is built of the same unit, so the pump current times this holds
xc1 vss zero vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=18 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 55 pF nmos cap, inverted over 0.8 to 1.3 V
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=24 $ 1.0 pF, pole near 26 mhz at tt, over 15 times the crossover
cw1 vctrl vss 20f $ wire to pump and regulator
cw2 zero vss 15f $ wire under the larger capacitor array
.ends loop_filter
