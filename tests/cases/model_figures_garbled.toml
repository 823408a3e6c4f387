# corner figures with a line that is not TOML, for a test that must fail
corner = "tt"
vdd_v = 1.8
temperature_c = 27.0

[reference]
frequency_hz = 50e6
divide = 16

[pump]
up_a = 10.0e-6
down_a = 10.0e-6
up_a = 10.0e-6 uA
preset_v = 1.05
preset_settle_s = 1.0e-6
hold_leakage_a = -1.0e-10
rail_low_v = 0.75
rail_high_v = 1.35

[filter]
r_ohm = 10.1e3
c1_f = 30e-12
c2_f = 1.8e-12

[regulator]
gain = 1.0
pole_hz = 25e6
offset_v = 0.0

[ring]
vreg_v = [0.80, 0.90, 1.00, 1.10, 1.20, 1.30]
band0_hz = [2.5315e+08, 3.67995e+08, 4.88075e+08, 6.11203e+08, 7.34875e+08, 8.571e+08]
band1_hz = [2.75135e+08, 3.99237e+08, 5.28791e+08, 6.61273e+08, 7.94312e+08, 9.25778e+08]
band2_hz = [3.00507e+08, 4.35229e+08, 5.75526e+08, 7.18717e+08, 8.62233e+08, 1.00388e+09]
band3_hz = [3.32261e+08, 4.79912e+08, 6.33352e+08, 7.89571e+08, 9.459e+08, 1.09996e+09]
band4_hz = [3.67875e+08, 5.29859e+08, 6.9757e+08, 8.67978e+08, 1.03817e+09, 1.20608e+09]
band5_hz = [4.1616e+08, 5.97457e+08, 7.84114e+08, 9.72979e+08, 1.16122e+09, 1.34657e+09]
band6_hz = [4.76756e+08, 6.81184e+08, 8.90404e+08, 1.10095e+09, 1.31091e+09, 1.51603e+09]
band7_hz = [5.61314e+08, 7.96993e+08, 1.03555e+09, 1.27433e+09, 1.51039e+09, 1.7396e+09]
band0_current_a = [0.000437738, 0.000735733, 0.00110729, 0.00155101, 0.00206398, 0.00264244]
band1_current_a = [0.000437116, 0.000734953, 0.00110522, 0.00154743, 0.00205904, 0.00263615]
band2_current_a = [0.00043695, 0.000734764, 0.00110454, 0.00154516, 0.00205599, 0.00263195]
band3_current_a = [0.000437478, 0.000733933, 0.0011026, 0.00154233, 0.00205121, 0.00262732]
band4_current_a = [0.000437361, 0.000732788, 0.00110063, 0.00153989, 0.00204715, 0.00262036]
band5_current_a = [0.000436667, 0.000731073, 0.00109809, 0.00153549, 0.00204131, 0.00261137]
band6_current_a = [0.000435432, 0.000729372, 0.00109515, 0.00152977, 0.00203517, 0.00260033]
band7_current_a = [0.000433156, 0.000726905, 0.00109057, 0.00152242, 0.00202238, 0.00258125]
stop_v = 0.45

[tank]
zero_code = 15.2
ring_up_s = 20e-9
