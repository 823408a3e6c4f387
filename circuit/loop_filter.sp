.subckt loop_filter vctrl vdd vss
* zero at about 340 khz, crossover near 1.5 mhz at the typical gain, c1/c2 near 35
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1 l=27.5 $ 9 kohm, below the first cut's 10.1 k for less thermal noise on vctrl
xc1 vss zero vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=17 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 52 pF nmos cap, inverted over 0.8 to 1.3 V
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ 1.46 pF, pole near 12 mhz keeps 55 degrees up to 3.1 ghz/v
cw1 vctrl vss 20f $ wire to pump and regulator
cw2 zero vss 15f $ wire under the larger capacitor array
.ends loop_filter
