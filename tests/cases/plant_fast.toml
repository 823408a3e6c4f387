# written by tb/plant_files.py from runs of commit ce85ac8: the model bench's model/fast/figures.toml, with tank.zero_code and [detector] from the taps bench's nominal run taps/fast/run.log
corner = "fast"
vdd_v = 1.89
temperature_c = -40.0

[reference]
frequency_hz = 5e+07
divide = 16

[pump]
up_a = 1.53651e-05  # up current at vctrl = preset
down_a = 1.54042e-05  # down current at vctrl = preset
preset_v = 1.04702  # vctrl that cp_preset (with cp_hold) settles to
preset_settle_s = 3.33048e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -2.74777e-12  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.171825  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.65057  # highest

[filter]
r_ohm = 5090.99  # series zero resistor
c1_f = 5.53555e-11  # series capacitor
c2_f = 8.79543e-13  # shunt capacitor

[regulator]
gain = 0.999858  # dc gain from vctrl to vreg
pole_hz = 6.77979e+07  # single-pole fit of vctrl to vreg
offset_v = -0.000193395  # vreg minus vctrl at the preset

[ring]
vreg_v = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]  # vreg points of the tables below
band0_hz = [3.25692e+08, 4.85751e+08, 6.53666e+08, 8.25565e+08, 9.97573e+08, 1.16582e+09]
band1_hz = [3.52039e+08, 5.24081e+08, 7.0412e+08, 8.88077e+08, 1.07188e+09, 1.25144e+09]
band2_hz = [3.82951e+08, 5.68859e+08, 7.62862e+08, 9.60657e+08, 1.15794e+09, 1.35041e+09]
band3_hz = [4.19935e+08, 6.22158e+08, 8.32465e+08, 1.04631e+09, 1.25914e+09, 1.46642e+09]
band4_hz = [4.64538e+08, 6.86049e+08, 9.15469e+08, 1.148e+09, 1.37885e+09, 1.60323e+09]
band5_hz = [5.20114e+08, 7.65002e+08, 1.01729e+09, 1.27195e+09, 1.52394e+09, 1.76822e+09]
band6_hz = [5.90487e+08, 8.64005e+08, 1.14389e+09, 1.42491e+09, 1.70182e+09, 1.96941e+09]
band7_hz = [6.83126e+08, 9.92615e+08, 1.30639e+09, 1.61915e+09, 1.9256e+09, 2.22044e+09]
band0_current_a = [0.000508896, 0.000882101, 0.00135407, 0.00191928, 0.0025722, 0.00330728]
band1_current_a = [0.000508809, 0.000881967, 0.00135357, 0.00191808, 0.00256998, 0.00330374]
band2_current_a = [0.000508746, 0.000881806, 0.00135294, 0.00191663, 0.00256733, 0.00329953]
band3_current_a = [0.000508613, 0.000881485, 0.00135201, 0.00191463, 0.00256379, 0.00329391]
band4_current_a = [0.000508498, 0.000881131, 0.00135089, 0.0019122, 0.00255945, 0.00328706]
band5_current_a = [0.000508358, 0.000880617, 0.00134925, 0.00190864, 0.00255316, 0.00327718]
band6_current_a = [0.000508159, 0.000879867, 0.00134697, 0.00190379, 0.00254467, 0.00326393]
band7_current_a = [0.000507743, 0.000878639, 0.00134347, 0.00189651, 0.00253204, 0.00324434]
stop_v = 0.499028  # vreg below which the slowest band stops oscillating

[tank]
zero_code = 25.763  # trim code of zero tank phase at 800 MHz, from the taps bench
ring_up_s = 2.15883e-08  # time for the line to settle after it is enabled or the code changes
model_zero_code = 22.3727  # the model bench's own zero code, not used by the plant

[model]
band = 1
lock_vreg_v = 1.05225
lock_vctrl_v = 1.05244
gain_hz_per_v = 1.84169e+09
pump_overlap_s = 2.8e-10
release_step_s = 2.5e-10
release_current_a = [7.18225e-06, 1.91595e-05, 6.02473e-06, 2.10427e-06, 1.79691e-06, 1.80176e-06, 1.7533e-06, 1.75398e-06, 1.75586e-06, 1.63517e-06, 1.50345e-06, 1.49179e-06, 1.48014e-06, 1.32239e-06, 9.62669e-07, 9.24667e-07, 8.86699e-07, 8.02661e-07, 6.92234e-07, 6.48067e-07, 6.03939e-07, 5.59851e-07, 5.18779e-07, 4.79594e-07, 4.36037e-07, 3.92518e-07, 3.49038e-07, 3.05597e-07, 3.10643e-07, 3.44044e-07, 3.07368e-07, 2.70725e-07, 2.34114e-07, 1.97536e-07, 1.6099e-07, 1.86004e-07, 1.77555e-07, 1.45782e-07, 1.14038e-07, 8.23212e-08, 5.06329e-08, 1.89728e-08, 9.73282e-08, 1.42761e-07, 1.21005e-07, 9.92682e-08, 7.75509e-08, 5.58529e-08, 3.41742e-08, 1.25146e-08, -9.12571e-09, -3.07468e-08, -5.23488e-08, -7.39316e-08, -4.76631e-09, 3.72367e-08, 2.38119e-08, 1.03991e-08, -3.00189e-09, -1.6391e-08, -2.97682e-08, -4.31335e-08, -5.6487e-08, -6.98287e-08, -8.31585e-08, -9.64765e-08, -3.3233e-08, 7.08885e-09, 6.40951e-10, -5.80123e-09, -1.22377e-08, -1.86685e-08, -2.50935e-08, -3.15129e-08, -3.79266e-08, -4.43345e-08, -5.07368e-08, -5.71335e-08, -3.22214e-08, -1.66817e-08, -2.02664e-08, -2.3848e-08, -2.74264e-08, -3.10016e-08, -3.45736e-08, -3.81425e-08, -4.17082e-08, -4.52708e-08, -4.88302e-08, -5.23864e-08, -2.5864e-08, -8.34879e-09, -9.21031e-09, -1.00711e-08, -1.0931e-08, -1.17903e-08, -1.26487e-08, -1.35064e-08, -1.43634e-08, -1.52195e-08, -1.6075e-08, -1.69296e-08, -1.63802e-08, -1.62505e-08, -1.69776e-08, -1.77041e-08, -1.84299e-08, -1.9155e-08, -1.98796e-08, -2.06034e-08, -2.13267e-08, -2.20493e-08, -2.27712e-08, -2.34925e-08, -1.11824e-08, -2.77549e-09, -2.33144e-09, -1.88778e-09, -1.44451e-09, -1.00164e-09, -5.59162e-10, -1.17075e-10, 3.2462e-10, 7.65924e-10, 1.20684e-09, 1.64736e-09, -5.63992e-09, -1.06125e-08, -1.08631e-08, -1.11135e-08, -1.13636e-08, -1.16136e-08, -1.18633e-08, -1.21127e-08, -1.2362e-08, -1.2611e-08, -1.28598e-08, -3.53201e-09, 2.95378e-09, 3.5621e-09, 4.16989e-09, 4.77713e-09, 5.38384e-09, 5.99001e-09, 6.59564e-09, 7.20074e-09, 7.80529e-09, 8.40931e-09, 5.12105e-09, -5.77387e-09, -5.99497e-09, -6.21587e-09, -6.43657e-09, -6.65708e-09, -6.8774e-09, -7.09751e-09, -7.31744e-09, -7.53717e-09, -7.7567e-09, -7.97604e-09, -4.7078e-09, 5.37646e-09, 5.89565e-09, 6.41438e-09, 6.93265e-09, 7.45046e-09, 7.96782e-09, 8.48471e-09, 9.00115e-09, 9.51712e-09, 1.00326e-08, 1.05477e-08, 7.198e-09, -3.70466e-09, -4.00867e-09, -4.31241e-09, -4.61589e-09, -4.91909e-09, -5.22203e-09, -5.52469e-09, -5.82709e-09, -6.12923e-09, -6.43109e-09, -6.73268e-09, -3.56569e-09, 6.38014e-09, 6.81326e-09, 7.24599e-09, 7.67834e-09, 8.11031e-09, 8.5419e-09, 8.9731e-09, 9.40392e-09, 9.83436e-09, 1.02644e-08, 1.06941e-08, 7.33541e-09, -3.42699e-09, -3.80001e-09, -4.1727e-09, -4.54506e-09, -4.91709e-09, -5.28879e-09, -5.66017e-09, -6.03121e-09, -6.40192e-09, -6.77231e-09, -7.14236e-09, -3.98705e-09, 6.05803e-09, 6.43487e-09, 6.81138e-09, 7.18756e-09, 7.5634e-09, 7.93891e-09, 8.31409e-09, 8.68893e-09, 9.06344e-09, 9.43762e-09, 9.81147e-09, 6.50515e-09, -3.99347e-09, -4.39928e-09, -4.80474e-09, -5.20984e-09, -5.61458e-09, -6.01896e-09, -6.42298e-09, -6.82665e-09, -7.22995e-09, -7.6329e-09, -8.03549e-09, -4.84902e-09, 5.35163e-09, 5.7095e-09, 6.06705e-09, 6.42428e-09, 6.78119e-09, 7.13779e-09, 7.49407e-09, 7.85004e-09, 8.20569e-09, 8.56102e-09, 8.91604e-09, 5.6842e-09, -4.5576e-09, -4.96246e-09, -5.36695e-09, -5.77109e-09, -6.17487e-09, -6.57829e-09, -6.98136e-09, -7.38406e-09, -7.78641e-09, -8.1884e-09, -8.59004e-09, -5.38031e-09, 4.8872e-09, 5.25074e-09, 5.61396e-09, 5.97685e-09, 6.33942e-09, 6.70167e-09, 7.0636e-09, 7.42521e-09, 7.7865e-09, 8.14747e-09, 8.50811e-09, 5.32954e-09, -4.76585e-09, -5.15501e-09, -5.54383e-09, -5.9323e-09, -6.32042e-09, -6.70821e-09, -7.09564e-09, -7.48274e-09, -7.86949e-09, -8.2559e-09, -8.64196e-09, -5.44087e-09, 4.77071e-09, 5.14466e-09, 5.51828e-09, 5.89157e-09, 6.26452e-09, 6.63714e-09, 7.00944e-09, 7.3814e-09, 7.75303e-09, 8.12434e-09, 8.49531e-09, 5.34188e-09, -4.69942e-09, -5.07515e-09, -5.45054e-09, -5.82559e-09, -6.20032e-09, -6.57471e-09, -6.94877e-09, -7.3225e-09, -7.6959e-09, -8.06897e-09, -8.4417e-09, -5.27304e-09, 4.81671e-09, 5.19427e-09, 5.5715e-09, 5.94839e-09, 6.32495e-09, 6.70118e-09, 7.07707e-09, 7.45263e-09, 7.82785e-09, 8.20274e-09, 8.5773e-09, 5.43681e-09, -4.57327e-09, -4.94343e-09, -5.31327e-09, -5.68278e-09, -6.05197e-09, -6.42083e-09, -6.78935e-09, -7.15756e-09, -7.52543e-09, -7.89298e-09, -8.26021e-09, -5.12866e-09, 4.84067e-09, 5.21471e-09, 5.58842e-09, 5.9618e-09, 6.33484e-09, 6.70756e-09, 7.07994e-09, 7.452e-09, 7.82372e-09, 8.19512e-09, 8.56619e-09, 5.44253e-09, -4.51097e-09, -4.88032e-09, -5.24934e-09, -5.61804e-09, -5.98641e-09, -6.35445e-09, -6.72216e-09, -7.08955e-09, -7.45662e-09, -7.82336e-09, -8.18977e-09, -5.0888e-09, 4.78858e-09, 5.15678e-09, 5.52466e-09, 5.89222e-09, 6.25945e-09, 6.62635e-09, 6.99292e-09, 7.35918e-09, 7.7251e-09, 8.09071e-09, 8.45599e-09, 5.35761e-09, -4.5099e-09, -4.87845e-09, -5.24667e-09, -5.61457e-09, -5.98214e-09, -6.34939e-09, -6.7163e-09, -7.0829e-09, -7.44917e-09, -7.81511e-09, -8.18073e-09, -5.10414e-09, 4.69968e-09, 5.06336e-09, 5.42671e-09, 5.78974e-09, 6.15244e-09, 6.51483e-09, 6.87689e-09, 7.23863e-09, 7.60005e-09, 7.96115e-09, 8.32194e-09, 5.25321e-09, -4.51791e-09, -4.88372e-09, -5.2492e-09, -5.61437e-09, -5.9792e-09, -6.34372e-09, -6.70791e-09, -7.07178e-09, -7.43533e-09, -7.79855e-09, -8.16145e-09]

[detector]
settled_code = 28  # code that the taps bench's search settled on
offset_codes = 2.737  # det_early is high below zero_code plus this offset
