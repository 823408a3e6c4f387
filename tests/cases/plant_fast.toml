# first-cut figures at fast: ring tables from the first cut's ring bench (signoff sim ring --corner fast, schematic), pump, filter and tank from the first cut's datasheet; to be replaced by the model bench's own run
corner = "fast"
vdd_v = 1.89
temperature_c = -40.0

[reference]
frequency_hz = 50e6
divide = 16

[pump]
up_a = 10.0e-6
down_a = 10.0e-6
preset_v = 1.103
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
band0_hz = [3.27267e+08, 4.87637e+08, 6.56047e+08, 8.28072e+08, 9.99931e+08, 1.16803e+09]
band1_hz = [3.53692e+08, 5.26091e+08, 7.06329e+08, 8.90389e+08, 1.07405e+09, 1.25421e+09]
band2_hz = [3.84963e+08, 5.71241e+08, 7.65497e+08, 9.63358e+08, 1.16095e+09, 1.35415e+09]
band3_hz = [4.2235e+08, 6.25057e+08, 8.35736e+08, 1.04975e+09, 1.26309e+09, 1.47138e+09]
band4_hz = [4.67495e+08, 6.89473e+08, 9.19344e+08, 1.15236e+09, 1.38422e+09, 1.60997e+09]
band5_hz = [5.23641e+08, 7.69079e+08, 1.02205e+09, 1.27793e+09, 1.53144e+09, 1.77733e+09]
band6_hz = [5.94823e+08, 8.69015e+08, 1.15017e+09, 1.43334e+09, 1.71234e+09, 1.98196e+09]
band7_hz = [6.88578e+08, 9.99403e+08, 1.31561e+09, 1.63131e+09, 1.94045e+09, 2.23819e+09]
band0_current_a = [0.000507678, 0.000877808, 0.00135218, 0.0019133, 0.00256283, 0.00329322]
band1_current_a = [0.000504794, 0.00087813, 0.00134982, 0.00190881, 0.00255644, 0.00328876]
band2_current_a = [0.000505588, 0.000880105, 0.00134848, 0.00190691, 0.00255491, 0.00328327]
band3_current_a = [0.000505634, 0.000880098, 0.00134559, 0.00190378, 0.00255102, 0.00327863]
band4_current_a = [0.000506991, 0.000879458, 0.00134372, 0.00190195, 0.00254694, 0.00327198]
band5_current_a = [0.000507301, 0.000878128, 0.00134205, 0.00189815, 0.00254111, 0.00326169]
band6_current_a = [0.000508086, 0.000876091, 0.00133744, 0.00189292, 0.0025324, 0.00324826]
band7_current_a = [0.000506103, 0.000873207, 0.00133483, 0.00188595, 0.00251876, 0.00323141]
stop_v = 0.45

[tank]
zero_code = 25.1
ring_up_s = 20e-9
