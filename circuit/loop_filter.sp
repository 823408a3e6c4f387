.subckt loop_filter vctrl vdd vss
* zero at about 530 kHz against the 2 MHz crossover
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1 l=30 $ 10.1 kohm, wide body for matching and low 1/f
xc1 vss zero vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=10 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 30 pF nmos cap, inverted over 0.8 to 1.3 V
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole at about 9 MHz
cw1 vctrl vss 20f $ wire to pump and regulator
cw2 zero vss 10f $ wire under the capacitor array
.ends loop_filter
