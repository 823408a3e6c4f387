# first-cut figures at slow: ring tables from the first cut's ring bench (signoff sim ring --corner slow, schematic), pump, filter and tank from the first cut's datasheet; to be replaced by the model bench's own run
corner = "slow"
vdd_v = 1.71
temperature_c = 105.0

[reference]
frequency_hz = 50e6
divide = 16

[pump]
up_a = 10.0e-6
down_a = 10.0e-6
preset_v = 0.998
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
band0_hz = [2.03159e+08, 2.87377e+08, 3.7427e+08, 4.62617e+08, 5.51256e+08, 6.39125e+08]
band1_hz = [2.22042e+08, 3.13455e+08, 4.07794e+08, 5.03497e+08, 5.9952e+08, 6.94673e+08]
band2_hz = [2.43026e+08, 3.42687e+08, 4.45166e+08, 5.49159e+08, 6.53292e+08, 7.56401e+08]
band3_hz = [2.70561e+08, 3.80665e+08, 4.93664e+08, 6.08013e+08, 7.22394e+08, 8.35477e+08]
band4_hz = [2.99076e+08, 4.19965e+08, 5.43694e+08, 6.687e+08, 7.93521e+08, 9.16801e+08]
band5_hz = [3.41653e+08, 4.7823e+08, 6.17419e+08, 7.57427e+08, 8.96817e+08, 1.03419e+09]
band6_hz = [3.94099e+08, 5.49523e+08, 7.06842e+08, 8.6441e+08, 1.02043e+09, 1.17398e+09]
band7_hz = [4.71127e+08, 6.53055e+08, 8.35141e+08, 1.01582e+09, 1.19371e+09, 1.36773e+09]
band0_current_a = [0.00039313, 0.000639015, 0.00094012, 0.00129647, 0.00170564, 0.00216723]
band1_current_a = [0.000392803, 0.000638141, 0.00093856, 0.00129375, 0.00170257, 0.00216299]
band2_current_a = [0.000392864, 0.00063741, 0.000937131, 0.00129156, 0.00169971, 0.00215929]
band3_current_a = [0.000392547, 0.000636843, 0.000935652, 0.00128926, 0.0016964, 0.00215465]
band4_current_a = [0.000392236, 0.000635974, 0.000934488, 0.0012876, 0.00169346, 0.00215015]
band5_current_a = [0.000391444, 0.000634461, 0.00093226, 0.00128374, 0.00168681, 0.00214141]
band6_current_a = [0.000390181, 0.0006326, 0.000929256, 0.00127789, 0.001679, 0.00213034]
band7_current_a = [0.000388625, 0.000630066, 0.000923874, 0.00126925, 0.00166535, 0.00211013]
stop_v = 0.45

[tank]
zero_code = 7.1
ring_up_s = 20e-9
