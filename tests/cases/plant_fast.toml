# figures from signoff sim signoff/ostinato.toml model --corner fast (schematic), written by model/bench.py into the run's figures.toml on the working tree of 2026-12-19 with the 14.2 kohm, 0.52 pF loop filter
corner = "fast"
vdd_v = 1.89
temperature_c = -40.0

[reference]
frequency_hz = 5e+07
divide = 16

[pump]
up_a = 9.65687e-06  # up current at vctrl = preset
down_a = 9.71895e-06  # down current at vctrl = preset
preset_v = 1.05137  # vctrl that cp_preset (with cp_hold) settles to
preset_settle_s = 4.05097e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -2.87622e-12  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.154925  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.70972  # highest

[filter]
r_ohm = 12161.8  # series zero resistor
c1_f = 5.22816e-11  # series capacitor
c2_f = 4.52271e-13  # shunt capacitor

[regulator]
gain = 0.999986  # dc gain from vctrl to vreg
pole_hz = 6.58343e+07  # single-pole fit of vctrl to vreg
offset_v = -4.45504e-05  # vreg minus vctrl at the preset

[ring]
vreg_v = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]  # vreg points of the tables below
band0_hz = [3.25693e+08, 4.85752e+08, 6.53667e+08, 8.25565e+08, 9.97573e+08, 1.16582e+09]
band1_hz = [3.52038e+08, 5.24081e+08, 7.0412e+08, 8.88077e+08, 1.07188e+09, 1.25144e+09]
band2_hz = [3.82951e+08, 5.68859e+08, 7.62862e+08, 9.60657e+08, 1.15794e+09, 1.35041e+09]
band3_hz = [4.19934e+08, 6.22158e+08, 8.32465e+08, 1.04631e+09, 1.25914e+09, 1.46642e+09]
band4_hz = [4.64538e+08, 6.86049e+08, 9.15469e+08, 1.148e+09, 1.37885e+09, 1.60323e+09]
band5_hz = [5.20112e+08, 7.65001e+08, 1.01729e+09, 1.27195e+09, 1.52394e+09, 1.76822e+09]
band6_hz = [5.90491e+08, 8.64006e+08, 1.14389e+09, 1.42491e+09, 1.70182e+09, 1.96941e+09]
band7_hz = [6.83112e+08, 9.92612e+08, 1.30639e+09, 1.61915e+09, 1.9256e+09, 2.22044e+09]
band0_current_a = [0.000508903, 0.000882101, 0.00135407, 0.00191929, 0.0025722, 0.00330728]
band1_current_a = [0.00050882, 0.000881967, 0.00135357, 0.00191808, 0.00256998, 0.00330373]
band2_current_a = [0.00050875, 0.000881805, 0.00135294, 0.00191663, 0.00256733, 0.00329953]
band3_current_a = [0.000508617, 0.000881484, 0.00135201, 0.00191463, 0.00256379, 0.00329391]
band4_current_a = [0.000508502, 0.000881129, 0.00135089, 0.0019122, 0.00255945, 0.00328706]
band5_current_a = [0.000508361, 0.000880615, 0.00134925, 0.00190864, 0.00255316, 0.00327718]
band6_current_a = [0.000508169, 0.000879868, 0.00134697, 0.00190379, 0.00254467, 0.00326393]
band7_current_a = [0.000507737, 0.000878635, 0.00134347, 0.00189651, 0.00253204, 0.00324434]
stop_v = 0.633568  # vreg below which the slowest band stops oscillating

[tank]
zero_code = 19.8148  # trim code of zero tank phase at 800 MHz; det_early is high (add capacitance) below it
ring_up_s = 8.10692e-09  # time for the line to settle after it is enabled or the code changes

[model]
band = 1
lock_vreg_v = 1.05225
lock_vctrl_v = 1.05229
gain_hz_per_v = 1.84168e+09
pump_overlap_s = 2.8e-10
release_step_s = 2.5e-10
release_current_a = [2.66425e-06, 9.24052e-06, 3.16971e-06, 1.01955e-06, 9.67314e-07, 9.8082e-07, 1.07014e-06, 1.09245e-06, 1.10955e-06, 1.07334e-06, 1.0186e-06, 1.03023e-06, 1.04185e-06, 1.05347e-06, 9.32473e-07, 6.78772e-07, 6.72962e-07, 6.67155e-07, 6.6135e-07, 6.55548e-07, 6.49748e-07, 6.18747e-07, 4.83928e-07, 4.71334e-07, 4.58744e-07, 4.4616e-07, 4.3358e-07, 4.21005e-07, 4.08435e-07, 3.95871e-07, 3.83311e-07, 3.70756e-07, 3.38311e-07, 3.02235e-07, 2.87805e-07, 2.73381e-07, 2.58963e-07, 2.4455e-07, 2.38167e-07, 2.40563e-07, 2.27254e-07, 2.1395e-07, 2.00652e-07, 1.87358e-07, 1.7407e-07, 1.60573e-07, 1.45748e-07, 1.32398e-07, 1.19053e-07, 1.05713e-07, 1.45275e-07, 1.34662e-07, 1.23703e-07, 1.12749e-07, 1.01798e-07, 9.61351e-08, 1.07194e-07, 9.74577e-08, 8.77257e-08, 7.79976e-08, 6.82732e-08, 5.85527e-08, 4.8836e-08, 3.91231e-08, 2.9414e-08, 1.97088e-08, 1.00073e-08, 3.89581e-08, 5.6783e-08, 4.99554e-08, 4.31306e-08, 3.63084e-08, 2.94889e-08, 2.2672e-08, 1.58579e-08, 9.04644e-09, 2.23766e-09, 1.22484e-08, 2.10277e-08, 1.56328e-08, 1.024e-08, 4.84928e-09, -5.39286e-10, -5.92573e-09, -1.13101e-08, -1.66923e-08, -2.20724e-08, -2.74504e-08, -3.04819e-09, 1.18306e-08, 8.62219e-09, 5.41507e-09, 2.20922e-09, -9.95383e-10, -4.19872e-09, -7.4008e-09, -1.06016e-08, -1.38012e-08, -1.69995e-08, -2.01965e-08, -1.18299e-08, -7.16057e-09, -9.51388e-09, -1.18663e-08, -1.42177e-08, -1.65683e-08, -1.89179e-08, -2.12666e-08, -2.36143e-08, -2.59612e-08, -2.83071e-08, -3.06521e-08, -1.43864e-08, -4.07282e-09, -5.06313e-09, -6.05304e-09, -7.04257e-09, -8.03171e-09, -9.02046e-09, -1.00088e-08, -1.09968e-08, -1.19844e-08, -1.29716e-08, -1.39584e-08, -1.32307e-08, -1.30509e-08, -1.39121e-08, -1.47729e-08, -1.56333e-08, -1.64934e-08, -1.73532e-08, -1.82126e-08, -1.90717e-08, -1.99305e-08, -2.07889e-08, -2.16469e-08, -1.12865e-08, -4.51417e-09, -4.55628e-09, -4.59837e-09, -4.64044e-09, -4.68249e-09, -4.72453e-09, -4.76656e-09, -4.80856e-09, -4.85055e-09, -4.89253e-09, -4.93449e-09, -8.43769e-09, -1.08337e-08, -1.1127e-08, -1.14203e-08, -1.17134e-08, -1.20064e-08, -1.22993e-08, -1.25921e-08, -1.28847e-08, -1.31773e-08, -1.34697e-08, -1.37621e-08, -6.30779e-09, -1.33138e-09, -1.0606e-09, -7.8993e-10, -5.19365e-10, -2.48907e-10, 2.14442e-11, 2.9169e-10, 5.61829e-10, 8.31862e-10, 1.10179e-09, 1.37161e-09, -4.00651e-09, -7.57809e-09, -7.71888e-09, -7.85962e-09, -8.0003e-09, -8.14092e-09, -8.28149e-09, -8.42201e-09, -8.56247e-09, -8.70287e-09, -8.84322e-09, -8.98352e-09, -2.70674e-09, 1.5174e-09, 1.84344e-09, 2.16935e-09, 2.49514e-09, 2.8208e-09, 3.14633e-09, 3.47173e-09, 3.79701e-09, 4.12216e-09, 4.44718e-09, 4.77207e-09, -1.26384e-09, -5.26519e-09, -5.40276e-09, -5.54028e-09, -5.67774e-09, -5.81515e-09, -5.9525e-09, -6.0898e-09, -6.22705e-09, -6.36424e-09, -6.50138e-09, -6.63846e-09, -7.38159e-10, 3.23095e-09, 3.53262e-09, 3.83417e-09, 4.1356e-09, 4.43691e-09, 4.7381e-09, 5.03918e-09, 5.34013e-09, 5.64097e-09, 5.94169e-09, 6.24229e-09, 7.26054e-11, -4.0275e-09, -4.19728e-09, -4.367e-09, -4.53666e-09, -4.70624e-09, -4.87576e-09, -5.04522e-09, -5.2146e-09, -5.38392e-09, -5.55318e-09, -5.72236e-09, 1.06496e-10, 4.01677e-09, 4.28351e-09, 4.55015e-09, 4.81668e-09, 5.08311e-09, 5.34943e-09, 5.61565e-09, 5.88177e-09, 6.14778e-09, 6.41368e-09, 6.67949e-09, 5.5977e-10, -3.51746e-09, -3.71585e-09, -3.91416e-09, -4.11239e-09, -4.31055e-09, -4.50862e-09, -4.70662e-09, -4.90454e-09, -5.10239e-09, -5.30015e-09, -5.49784e-09, 3.43025e-10, 4.25236e-09, 4.49357e-09, 4.7347e-09, 4.97573e-09, 5.21666e-09, 5.4575e-09, 5.69824e-09, 5.93889e-09, 6.17945e-09, 6.41991e-09, 6.66027e-09, 6.32299e-10, -3.39066e-09, -3.60594e-09, -3.82114e-09, -4.03625e-09, -4.25128e-09, -4.46622e-09, -4.68108e-09, -4.89586e-09, -5.11055e-09, -5.32515e-09, -5.53968e-09, 3.14779e-10, 4.22798e-09, 4.45459e-09, 4.68112e-09, 4.90755e-09, 5.1339e-09, 5.36016e-09, 5.58632e-09, 5.8124e-09, 6.03839e-09, 6.2643e-09, 6.49011e-09, 5.47882e-10, -3.42141e-09, -3.64394e-09, -3.86638e-09, -4.08874e-09, -4.31101e-09, -4.53319e-09, -4.75529e-09, -4.97729e-09, -5.19921e-09, -5.42105e-09, -5.64279e-09, 2.05828e-10, 4.11275e-09, 4.33225e-09, 4.55166e-09, 4.77099e-09, 4.99023e-09, 5.20938e-09, 5.42845e-09, 5.64743e-09, 5.86633e-09, 6.08514e-09, 6.30386e-09, 4.32056e-10, -3.4916e-09, -3.71558e-09, -3.93948e-09, -4.16328e-09, -4.387e-09, -4.61063e-09, -4.83417e-09, -5.05763e-09, -5.28099e-09, -5.50427e-09, -5.72746e-09, 9.67499e-11, 3.98661e-09, 4.203e-09, 4.4193e-09, 4.63552e-09, 4.85165e-09, 5.0677e-09, 5.28366e-09, 5.49954e-09, 5.71533e-09, 5.93104e-09, 6.14666e-09, 3.3311e-10, -3.55192e-09, -3.77454e-09, -3.99707e-09, -4.21952e-09, -4.44188e-09, -4.66415e-09, -4.88634e-09, -5.10843e-09, -5.33044e-09, -5.55237e-09, -5.7742e-09, 1.31796e-11, 3.87843e-09, 4.09339e-09, 4.30827e-09, 4.52307e-09, 4.73778e-09, 4.95241e-09, 5.16696e-09, 5.38142e-09, 5.59579e-09, 5.81009e-09, 6.02429e-09, 2.61928e-10, -3.58874e-09, -3.80895e-09, -4.02908e-09, -4.24912e-09, -4.46908e-09, -4.68895e-09, -4.90873e-09, -5.12842e-09, -5.34803e-09, -5.56756e-09, -5.78699e-09, -4.33548e-11, 3.79291e-09, 4.00692e-09, 4.22084e-09, 4.43469e-09, 4.64845e-09, 4.86212e-09, 5.07571e-09, 5.28922e-09, 5.50264e-09, 5.71598e-09, 5.92923e-09, 2.14837e-10, -3.60351e-09, -3.82112e-09, -4.03865e-09, -4.25609e-09, -4.47344e-09, -4.69071e-09, -4.9079e-09, -5.125e-09, -5.34201e-09, -5.55894e-09, -5.77578e-09]
