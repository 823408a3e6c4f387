# written by tb/plant_files.py from runs of commit ce85ac8: the model bench's model/slow/figures.toml, with tank.zero_code and [detector] from the taps bench's nominal run taps/slow/run.log
corner = "slow"
vdd_v = 1.71
temperature_c = 105.0

[reference]
frequency_hz = 5e+07
divide = 16

[pump]
up_a = 1.07722e-05  # up current at vctrl = preset
down_a = 1.08257e-05  # down current at vctrl = preset
preset_v = 1.04664  # vctrl that cp_preset (with cp_hold) settles to
preset_settle_s = 5.36931e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -4.1695e-11  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.239675  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.44768  # highest

[filter]
r_ohm = 7130.43  # series zero resistor
c1_f = 5.42753e-11  # series capacitor
c2_f = 1.11582e-12  # shunt capacitor

[regulator]
gain = 0.999795  # dc gain from vctrl to vreg
pole_hz = 3.88939e+07  # single-pole fit of vctrl to vreg
offset_v = -0.000190421  # vreg minus vctrl at the preset

[ring]
vreg_v = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]  # vreg points of the tables below
band0_hz = [2.02478e+08, 2.86539e+08, 3.73343e+08, 4.61706e+08, 5.50444e+08, 6.38374e+08]
band1_hz = [2.21236e+08, 3.12648e+08, 4.06877e+08, 5.02667e+08, 5.9876e+08, 6.93901e+08]
band2_hz = [2.42201e+08, 3.41742e+08, 4.44164e+08, 5.48131e+08, 6.52308e+08, 7.55357e+08]
band3_hz = [2.69548e+08, 3.79528e+08, 4.92385e+08, 6.06691e+08, 7.21018e+08, 8.33938e+08]
band4_hz = [2.97921e+08, 4.18604e+08, 5.42126e+08, 6.66979e+08, 7.91658e+08, 9.14654e+08]
band5_hz = [3.40327e+08, 4.76556e+08, 6.1533e+08, 7.55046e+08, 8.94103e+08, 1.0309e+09]
band6_hz = [3.92417e+08, 5.47136e+08, 7.03815e+08, 8.60774e+08, 1.01633e+09, 1.16881e+09]
band7_hz = [4.6914e+08, 6.49607e+08, 8.30473e+08, 1.01006e+09, 1.18667e+09, 1.35865e+09]
band0_current_a = [0.000393625, 0.000639593, 0.0009425, 0.00130077, 0.00171285, 0.00217714]
band1_current_a = [0.000393529, 0.000639369, 0.000941988, 0.00129982, 0.00171131, 0.00217489]
band2_current_a = [0.000393434, 0.000639114, 0.000941439, 0.00129883, 0.00170971, 0.0021725]
band3_current_a = [0.000393283, 0.000638706, 0.000940529, 0.00129714, 0.00170694, 0.00216831]
band4_current_a = [0.000393131, 0.000638334, 0.000939699, 0.00129562, 0.00170448, 0.00216468]
band5_current_a = [0.000392809, 0.000637532, 0.000937917, 0.00129229, 0.00169896, 0.00215626]
band6_current_a = [0.000392363, 0.000636454, 0.000935533, 0.00128784, 0.0016916, 0.00214507]
band7_current_a = [0.000391583, 0.000634456, 0.000931051, 0.00127942, 0.00167761, 0.00212367]
stop_v = 0.536095  # vreg below which the slowest band stops oscillating

[tank]
zero_code = 8.71285  # trim code of zero tank phase at 800 MHz, from the taps bench
ring_up_s = 8.92275e-09  # time for the line to settle after it is enabled or the code changes
model_zero_code = 9.11753  # the model bench's own zero code, not used by the plant

[model]
band = 6
lock_vreg_v = 1.06123
lock_vctrl_v = 1.06143
gain_hz_per_v = 1.56955e+09
pump_overlap_s = 5.4e-10
release_step_s = 2.5e-10
release_current_a = [-1.71805e-06, 2.37399e-05, 1.56876e-05, 7.74445e-06, 4.93574e-06, 1.92541e-06, 1.87075e-06, 1.65805e-06, 1.39407e-06, 1.39019e-06, 1.38631e-06, 1.38244e-06, 1.2943e-06, 1.27812e-06, 1.27135e-06, 1.26459e-06, 1.25782e-06, 1.25107e-06, 1.07112e-06, 8.39473e-07, 8.2059e-07, 8.01719e-07, 7.82861e-07, 7.64015e-07, 7.45181e-07, 7.26359e-07, 7.07549e-07, 6.4634e-07, 5.1568e-07, 4.92178e-07, 4.68691e-07, 4.4522e-07, 4.21764e-07, 3.98322e-07, 3.74896e-07, 3.51486e-07, 3.2809e-07, 3.04709e-07, 2.81343e-07, 2.86863e-07, 3.39682e-07, 3.1958e-07, 2.99492e-07, 2.79416e-07, 2.59353e-07, 2.39304e-07, 2.19267e-07, 1.99243e-07, 1.79232e-07, 1.59234e-07, 1.39249e-07, 1.48163e-07, 2.04401e-07, 1.87675e-07, 1.7096e-07, 1.54256e-07, 1.37562e-07, 1.20879e-07, 1.04208e-07, 8.75464e-08, 7.08961e-08, 5.42565e-08, 3.76276e-08, 4.97239e-08, 1.0886e-07, 9.54651e-08, 8.20785e-08, 6.87005e-08, 5.53312e-08, 4.19705e-08, 2.86184e-08, 1.5275e-08, 1.94014e-09, -1.13861e-08, -2.47037e-08, -6.70469e-09, 6.25803e-08, 5.2779e-08, 4.29841e-08, 3.31955e-08, 2.34132e-08, 1.36372e-08, 3.86752e-09, -5.89584e-09, -1.56529e-08, -2.54036e-08, -3.51481e-08, -2.38529e-08, 2.18979e-08, 1.45173e-08, 7.14153e-09, -2.29499e-10, -7.59576e-09, -1.49573e-08, -2.2314e-08, -2.9666e-08, -3.70133e-08, -4.43558e-08, -5.16936e-08, -3.84606e-08, 8.46065e-09, 3.43001e-09, -1.59739e-09, -6.62153e-09, -1.16424e-08, -1.66601e-08, -2.16745e-08, -2.66857e-08, -3.16936e-08, -3.66984e-08, -4.16998e-08, -3.428e-08, -6.51834e-09, -1.01256e-08, -1.37306e-08, -1.73332e-08, -2.09336e-08, -2.45315e-08, -2.81272e-08, -3.17206e-08, -3.53116e-08, -3.89003e-08, -4.24867e-08, -3.41461e-08, -6.27273e-09, -8.52269e-09, -1.07712e-08, -1.30182e-08, -1.52638e-08, -1.7508e-08, -1.97507e-08, -2.19919e-08, -2.42318e-08, -2.64701e-08, -2.8707e-08, -2.52252e-08, -1.23781e-08, -1.39732e-08, -1.55673e-08, -1.71604e-08, -1.87525e-08, -2.03436e-08, -2.19336e-08, -2.35226e-08, -2.51105e-08, -2.66975e-08, -2.82834e-08, -2.31944e-08, -7.17376e-09, -8.01253e-09, -8.85075e-09, -9.68844e-09, -1.05256e-08, -1.13622e-08, -1.21982e-08, -1.30338e-08, -1.38688e-08, -1.47032e-08, -1.55371e-08, -1.46477e-08, -1.09363e-08, -1.15765e-08, -1.22163e-08, -1.28557e-08, -1.34947e-08, -1.41333e-08, -1.47715e-08, -1.54092e-08, -1.60465e-08, -1.66835e-08, -1.732e-08, -1.41162e-08, -4.62311e-09, -4.83029e-09, -5.03733e-09, -5.24423e-09, -5.451e-09, -5.65764e-09, -5.86415e-09, -6.07052e-09, -6.27676e-09, -6.48286e-09, -6.68883e-09, -7.1818e-09, -8.14491e-09, -8.38249e-09, -8.61992e-09, -8.8572e-09, -9.09433e-09, -9.3313e-09, -9.56812e-09, -9.80479e-09, -1.00413e-08, -1.02777e-08, -1.05139e-08, -8.28072e-09, -2.00328e-09, -1.96374e-09, -1.92422e-09, -1.88473e-09, -1.84527e-09, -1.80582e-09, -1.76641e-09, -1.72702e-09, -1.68766e-09, -1.64832e-09, -1.609e-09, -2.75064e-09, -5.82645e-09, -5.91888e-09, -6.01124e-09, -6.10355e-09, -6.19579e-09, -6.28798e-09, -6.3801e-09, -6.47217e-09, -6.56418e-09, -6.65613e-09, -6.74802e-09, -4.96252e-09, -1.02217e-10, 1.53765e-11, 1.32894e-10, 2.50336e-10, 3.67703e-10, 4.84993e-10, 6.02208e-10, 7.19347e-10, 8.3641e-10, 9.53398e-10, 1.07031e-09, -3.38982e-10, -4.24789e-09, -4.30136e-09, -4.35479e-09, -4.40818e-09, -4.46154e-09, -4.51487e-09, -4.56816e-09, -4.62142e-09, -4.67464e-09, -4.72783e-09, -4.78098e-09, -3.18465e-09, 1.11323e-09, 1.24408e-09, 1.37484e-09, 1.50552e-09, 1.63611e-09, 1.76662e-09, 1.89705e-09, 2.02739e-09, 2.15765e-09, 2.28782e-09, 2.41791e-09, 9.20325e-10, -3.24306e-09, -3.29469e-09, -3.34628e-09, -3.39783e-09, -3.44936e-09, -3.50085e-09, -3.55231e-09, -3.60373e-09, -3.65512e-09, -3.70648e-09, -3.75781e-09, -2.23932e-09, 1.85022e-09, 1.97401e-09, 2.09772e-09, 2.22135e-09, 2.3449e-09, 2.46837e-09, 2.59176e-09, 2.71507e-09, 2.8383e-09, 2.96145e-09, 3.08452e-09, 1.57513e-09, -2.60792e-09, -2.66708e-09, -2.7262e-09, -2.78529e-09, -2.84434e-09, -2.90335e-09, -2.96232e-09, -3.02125e-09, -3.08015e-09, -3.139e-09, -3.19782e-09, -1.71524e-09, 2.29189e-09, 2.40504e-09, 2.51811e-09, 2.6311e-09, 2.74403e-09, 2.85688e-09, 2.96966e-09, 3.08236e-09, 3.195e-09, 3.30756e-09, 3.42004e-09, 1.92731e-09, -2.19448e-09, -2.26117e-09, -2.32782e-09, -2.39442e-09, -2.46098e-09, -2.5275e-09, -2.59398e-09, -2.66041e-09, -2.7268e-09, -2.79315e-09, -2.85945e-09, -1.40013e-09, 2.55789e-09, 2.6618e-09, 2.76565e-09, 2.86943e-09, 2.97314e-09, 3.07679e-09, 3.18036e-09, 3.28388e-09, 3.38732e-09, 3.4907e-09, 3.59401e-09, 2.12659e-09, -1.91338e-09, -1.98539e-09, -2.05734e-09, -2.12925e-09, -2.20112e-09, -2.27294e-09, -2.34471e-09, -2.41643e-09, -2.48811e-09, -2.55975e-09, -2.63133e-09, -1.19337e-09, 2.71697e-09, 2.81382e-09, 2.9106e-09, 3.00733e-09, 3.10399e-09, 3.20058e-09, 3.29712e-09, 3.39359e-09, 3.49001e-09, 3.58636e-09, 3.68264e-09, 2.24223e-09, -1.71499e-09, -1.79021e-09, -1.86538e-09, -1.9405e-09, -2.01558e-09, -2.0906e-09, -2.16558e-09, -2.24051e-09, -2.31539e-09, -2.39022e-09, -2.46501e-09, -1.04949e-09, 2.80687e-09, 2.89838e-09, 2.98983e-09, 3.08123e-09, 3.17256e-09, 3.26383e-09, 3.35505e-09, 3.44621e-09, 3.5373e-09, 3.62834e-09, 3.71932e-09, 2.3058e-09, -1.57182e-09, -1.64875e-09, -1.72563e-09, -1.80246e-09, -1.87924e-09, -1.95597e-09, -2.03265e-09, -2.10928e-09, -2.18586e-09, -2.26239e-09, -2.33887e-09, -9.4712e-10, 2.84933e-09, 2.93669e-09, 3.02399e-09, 3.11123e-09, 3.19841e-09, 3.28554e-09, 3.37262e-09, 3.45964e-09, 3.5466e-09, 3.6335e-09, 3.72035e-09, 2.33337e-09]

[detector]
settled_code = 7  # code that the taps bench's search settled on
offset_codes = -1.21285  # det_early is high below zero_code plus this offset
