.subckt loop_filter vctrl vdd vss
* zero near 200 khz and crossover near 2.5 mhz at the typical gain, so that a 200 ps phase error falls below
* 50 ps within five reference cycles at the fast corner's lower loop gain; c1/c2 near 100 keeps the margin over 60 degrees
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1 l=43.5 $ 14.2 kohm, sets the crossover with the pump current and the ring's gain
xc1 vss zero vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=17 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 52 pF nmos cap, inverted over 0.8 to 1.3 V
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=12 $ 0.52 pF, pole near 21 mhz at tt and 16 mhz at slow, six to nine times the crossover
cw1 vctrl vss 20f $ wire to pump and regulator
cw2 zero vss 15f $ wire under the larger capacitor array
.ends loop_filter
