.subckt coil a b vss

lcoil a series 10n $ 10 nh
rcoil series b sky130_fd_pr__res_generic_m5 w=10 l=1830 $ 5 ohm, q of 10 at 800 mhz
cporta a vss 0.2p $ port capacitance
cportb b vss 0.2p

.ends coil
