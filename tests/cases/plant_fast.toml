# figures from signoff sim signoff/ostinato.toml model --corner fast (schematic), written by model/bench.py into the run's figures.toml on the working tree of 2026-12-19 with the buffered pump, the resized filter and the low-noise regulator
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
preset_settle_s = 4.44798e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -2.87617e-12  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.154925  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.70972  # highest

[filter]
r_ohm = 7810.53  # series zero resistor
c1_f = 5.22809e-11  # series capacitor
c2_f = 1.30815e-12  # shunt capacitor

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
release_current_a = [4.2596e-06, 1.49198e-05, 5.11468e-06, 1.55668e-06, 1.18343e-06, 1.19724e-06, 1.05366e-06, 1.05234e-06, 1.06206e-06, 9.73753e-07, 8.53372e-07, 8.57621e-07, 8.61868e-07, 8.66112e-07, 7.1236e-07, 4.04013e-07, 3.96976e-07, 3.89943e-07, 3.82914e-07, 3.75889e-07, 3.68869e-07, 3.38748e-07, 2.14192e-07, 2.03801e-07, 1.93416e-07, 1.83037e-07, 1.72665e-07, 1.62299e-07, 1.5194e-07, 1.41587e-07, 1.3124e-07, 1.20899e-07, 1.08514e-07, 9.5802e-08, 8.53746e-08, 7.49535e-08, 6.45387e-08, 5.41304e-08, 4.37284e-08, 3.33328e-08, 2.29436e-08, 1.25607e-08, 2.18416e-09, 4.7465e-08, 5.16984e-08, 4.30047e-08, 3.43162e-08, 2.56331e-08, 1.69553e-08, 8.28286e-09, -3.84311e-10, -9.04618e-09, -1.77027e-08, -2.6354e-08, -3.5e-08, 6.17331e-09, 1.06041e-08, 3.46319e-09, -3.67331e-09, -1.08054e-08, -1.79332e-08, -2.50566e-08, -3.21756e-08, -3.92903e-08, -4.64007e-08, -5.35066e-08, -6.06083e-08, 3.15004e-09, 1.46424e-08, 9.67213e-09, 4.70488e-09, -2.59341e-10, -5.22052e-09, -1.01787e-08, -1.51338e-08, -2.00858e-08, -2.50349e-08, -2.99809e-08, -3.49239e-08, -8.41496e-09, -5.1029e-09, -9.09662e-09, -1.30879e-08, -1.70767e-08, -2.10631e-08, -2.50471e-08, -2.90286e-08, -3.30077e-08, -3.69843e-08, -4.09585e-08, -4.49303e-08, 1.44908e-09, 1.06886e-08, 8.22931e-09, 5.77155e-09, 3.3153e-09, 8.60554e-10, -1.59269e-09, -4.04444e-09, -6.49468e-09, -8.94342e-09, -1.13907e-08, -1.38364e-08, -4.89299e-09, -4.34877e-09, -6.44958e-09, -8.54911e-09, -1.06473e-08, -1.27443e-08, -1.484e-08, -1.69344e-08, -1.90275e-08, -2.11193e-08, -2.32099e-08, -2.52991e-08, 5.25674e-09, 1.17325e-08, 1.0623e-08, 9.51412e-09, 8.40597e-09, 7.29849e-09, 6.19169e-09, 5.08557e-09, 3.98012e-09, 2.87535e-09, 1.77126e-09, 6.67843e-10, -1.57095e-09, -2.97101e-09, -4.10636e-09, -5.24102e-09, -6.37499e-09, -7.50826e-09, -8.64084e-09, -9.77272e-09, -1.09039e-08, -1.20344e-08, -1.31642e-08, -1.42933e-08, 7.16939e-09, 1.19673e-08, 1.15156e-08, 1.10642e-08, 1.06131e-08, 1.01623e-08, 9.71175e-09, 9.26147e-09, 8.81147e-09, 8.36174e-09, 7.91229e-09, 7.46311e-09, -6.46534e-10, -3.10456e-09, -3.78194e-09, -4.45891e-09, -5.13546e-09, -5.81159e-09, -6.48731e-09, -7.16262e-09, -7.83752e-09, -8.512e-09, -9.18607e-09, -9.85973e-09, 7.23256e-09, 1.12196e-08, 1.10783e-08, 1.09371e-08, 1.0796e-08, 1.06549e-08, 1.0514e-08, 1.03731e-08, 1.02323e-08, 1.00916e-08, 9.95099e-09, 9.81046e-09, -1.06671e-09, -4.02329e-09, -4.48455e-09, -4.94552e-09, -5.40621e-09, -5.86661e-09, -6.32674e-09, -6.78658e-09, -7.24614e-09, -7.70542e-09, -8.16442e-09, -8.62314e-09, 6.51394e-09, 1.01465e-08, 1.01548e-08, 1.01632e-08, 1.01715e-08, 1.01799e-08, 1.01882e-08, 1.01966e-08, 1.02049e-08, 1.02133e-08, 1.02216e-08, 1.02299e-08, -1.85859e-09, -5.02325e-09, -5.37659e-09, -5.72972e-09, -6.08263e-09, -6.43532e-09, -6.78779e-09, -7.14005e-09, -7.4921e-09, -7.84393e-09, -8.19554e-09, -8.54694e-09, 5.6958e-09, 9.1728e-09, 9.25835e-09, 9.34384e-09, 9.42928e-09, 9.51467e-09, 9.60001e-09, 9.68529e-09, 9.77052e-09, 9.8557e-09, 9.94083e-09, 1.00259e-08, -2.56627e-09, -5.80651e-09, -6.10059e-09, -6.39448e-09, -6.6882e-09, -6.98174e-09, -7.2751e-09, -7.56828e-09, -7.86128e-09, -8.1541e-09, -8.44674e-09, -8.7392e-09, 5.0399e-09, 8.43871e-09, 8.56746e-09, 8.69613e-09, 8.82473e-09, 8.95325e-09, 9.08168e-09, 9.21004e-09, 9.33832e-09, 9.46653e-09, 9.59465e-09, 9.7227e-09, -3.0667e-09, -6.32702e-09, -6.58539e-09, -6.8436e-09, -7.10165e-09, -7.35954e-09, -7.61728e-09, -7.87485e-09, -8.13227e-09, -8.38953e-09, -8.64664e-09, -8.90359e-09, 4.58447e-09, 7.93309e-09, 8.08753e-09, 8.24188e-09, 8.39613e-09, 8.55028e-09, 8.70435e-09, 8.85831e-09, 9.01219e-09, 9.16597e-09, 9.31965e-09, 9.47325e-09, -3.37757e-09, -6.63518e-09, -6.87065e-09, -7.10597e-09, -7.34115e-09, -7.57619e-09, -7.81108e-09, -8.04582e-09, -8.28043e-09, -8.51489e-09, -8.74921e-09, -8.98338e-09, 4.28809e-09, 7.59668e-09, 7.76669e-09, 7.93661e-09, 8.10642e-09, 8.27612e-09, 8.44572e-09, 8.61522e-09, 8.78461e-09, 8.9539e-09, 9.12309e-09, 9.29217e-09, -3.55286e-09, -6.79754e-09, -7.01784e-09, -7.238e-09, -7.45802e-09, -7.67791e-09, -7.89767e-09, -8.11729e-09, -8.33678e-09, -8.55613e-09, -8.77535e-09, -8.99443e-09, 4.09794e-09, 7.37066e-09, 7.54994e-09, 7.7291e-09, 7.90815e-09, 8.0871e-09, 8.26593e-09, 8.44466e-09, 8.62327e-09, 8.80178e-09, 8.98018e-09, 9.15847e-09, -3.64214e-09, -6.86839e-09, -7.07844e-09, -7.28837e-09, -7.49817e-09, -7.70783e-09, -7.91737e-09, -8.12678e-09, -8.33607e-09, -8.54522e-09, -8.75425e-09, -8.96315e-09, 3.97267e-09, 7.21184e-09, 7.39629e-09, 7.58064e-09, 7.76487e-09, 7.94898e-09, 8.13299e-09, 8.31688e-09, 8.50066e-09, 8.68433e-09, 8.86788e-09, 9.05132e-09, -3.68026e-09, -6.8846e-09, -7.0876e-09, -7.29047e-09, -7.49323e-09, -7.69585e-09, -7.89835e-09, -8.10073e-09, -8.30299e-09, -8.50512e-09, -8.70713e-09, -8.90901e-09, 3.88506e-09, 7.09221e-09, 7.27922e-09, 7.46612e-09, 7.6529e-09, 7.83957e-09, 8.02612e-09, 8.21256e-09, 8.39888e-09, 8.58509e-09, 8.77119e-09, 8.95717e-09, -3.68905e-09, -6.86914e-09, -7.06712e-09, -7.26499e-09, -7.46274e-09, -7.66036e-09, -7.85786e-09, -8.05524e-09, -8.2525e-09, -8.44964e-09, -8.64666e-09, -8.84356e-09, 3.81888e-09, 6.99518e-09, 7.18308e-09, 7.37087e-09, 7.55854e-09, 7.7461e-09, 7.93354e-09, 8.12087e-09, 8.30808e-09, 8.49518e-09, 8.68216e-09, 8.86903e-09, -3.68123e-09, -6.8355e-09, -7.02976e-09, -7.2239e-09, -7.41792e-09, -7.61182e-09, -7.80561e-09, -7.99927e-09, -8.19282e-09]
