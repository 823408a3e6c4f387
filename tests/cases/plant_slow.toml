# figures from signoff sim signoff/ostinato.toml model --corner slow (schematic), written by model/bench.py into the run's figures.toml on the working tree of 2026-12-19 with the 14.2 kohm, 0.52 pF loop filter
corner = "slow"
vdd_v = 1.71
temperature_c = 105.0

[reference]
frequency_hz = 5e+07
divide = 16

[pump]
up_a = 1.07578e-05  # up current at vctrl = preset
down_a = 1.07671e-05  # down current at vctrl = preset
preset_v = 1.05054  # vctrl that cp_preset (with cp_hold) settles to
preset_settle_s = 5.43163e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -4.18529e-11  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.232125  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.45522  # highest

[filter]
r_ohm = 17087.7  # series zero resistor
c1_f = 5.12618e-11  # series capacitor
c2_f = 5.75721e-13  # shunt capacitor

[regulator]
gain = 0.999957  # dc gain from vctrl to vreg
pole_hz = 3.667e+07  # single-pole fit of vctrl to vreg
offset_v = -3.92835e-05  # vreg minus vctrl at the preset

[ring]
vreg_v = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]  # vreg points of the tables below
band0_hz = [2.02477e+08, 2.86539e+08, 3.73343e+08, 4.61706e+08, 5.50444e+08, 6.38374e+08]
band1_hz = [2.21235e+08, 3.12648e+08, 4.06877e+08, 5.02666e+08, 5.9876e+08, 6.93901e+08]
band2_hz = [2.42201e+08, 3.41743e+08, 4.44165e+08, 5.48131e+08, 6.52307e+08, 7.55357e+08]
band3_hz = [2.69548e+08, 3.79528e+08, 4.92385e+08, 6.06691e+08, 7.21018e+08, 8.33938e+08]
band4_hz = [2.97922e+08, 4.18605e+08, 5.42126e+08, 6.66979e+08, 7.91658e+08, 9.14654e+08]
band5_hz = [3.40324e+08, 4.76555e+08, 6.1533e+08, 7.55046e+08, 8.94103e+08, 1.0309e+09]
band6_hz = [3.92415e+08, 5.47135e+08, 7.03815e+08, 8.60774e+08, 1.01633e+09, 1.16881e+09]
band7_hz = [4.6914e+08, 6.49607e+08, 8.30473e+08, 1.01006e+09, 1.18667e+09, 1.35865e+09]
band0_current_a = [0.000393626, 0.00063959, 0.000942498, 0.00130078, 0.00171285, 0.00217714]
band1_current_a = [0.000393531, 0.000639368, 0.000941988, 0.00129982, 0.00171131, 0.00217488]
band2_current_a = [0.000393438, 0.000639114, 0.000941438, 0.00129883, 0.00170971, 0.0021725]
band3_current_a = [0.000393287, 0.000638706, 0.000940529, 0.00129714, 0.00170694, 0.00216831]
band4_current_a = [0.000393135, 0.000638335, 0.000939699, 0.00129562, 0.00170448, 0.00216468]
band5_current_a = [0.000392814, 0.000637533, 0.000937917, 0.00129229, 0.00169896, 0.00215625]
band6_current_a = [0.000392365, 0.000636454, 0.000935533, 0.00128784, 0.0016916, 0.00214507]
band7_current_a = [0.000391585, 0.000634456, 0.000931051, 0.00127942, 0.00167761, 0.00212367]
stop_v = 0.591783  # vreg below which the slowest band stops oscillating

[tank]
zero_code = 14.0904  # trim code of zero tank phase at 800 MHz; det_early is high (add capacitance) below it
ring_up_s = 6.66929e-09  # time for the line to settle after it is enabled or the code changes

[model]
band = 6
lock_vreg_v = 1.06123
lock_vctrl_v = 1.06127
gain_hz_per_v = 1.56955e+09
pump_overlap_s = 5.4e-10
release_step_s = 2.5e-10
release_current_a = [-1.41032e-06, 1.38944e-05, 9.48512e-06, 4.74636e-06, 3.03499e-06, 1.18881e-06, 1.16124e-06, 1.10807e-06, 1.0126e-06, 1.01921e-06, 1.02581e-06, 1.03241e-06, 1.03675e-06, 1.04255e-06, 1.04907e-06, 1.05559e-06, 1.0621e-06, 1.06862e-06, 1.01757e-06, 7.29531e-07, 7.27243e-07, 7.24956e-07, 7.2267e-07, 7.20384e-07, 7.18099e-07, 7.15815e-07, 7.13531e-07, 7.11248e-07, 6.31463e-07, 4.82709e-07, 4.74859e-07, 4.67011e-07, 4.59165e-07, 4.51321e-07, 4.43479e-07, 4.3564e-07, 4.27803e-07, 4.19968e-07, 4.12136e-07, 4.04305e-07, 3.86898e-07, 3.60969e-07, 3.52457e-07, 3.43947e-07, 3.3544e-07, 3.26935e-07, 3.18433e-07, 3.09933e-07, 3.01436e-07, 2.9294e-07, 2.84448e-07, 2.75958e-07, 2.67445e-07, 2.58913e-07, 2.50428e-07, 2.41946e-07, 2.33466e-07, 2.24989e-07, 2.16514e-07, 2.08041e-07, 1.99571e-07, 1.91103e-07, 1.82638e-07, 1.74175e-07, 1.75204e-07, 1.84681e-07, 1.76907e-07, 1.69136e-07, 1.61366e-07, 1.53599e-07, 1.45834e-07, 1.38072e-07, 1.30311e-07, 1.22553e-07, 1.14797e-07, 1.07043e-07, 1.15671e-07, 1.38876e-07, 1.32306e-07, 1.25737e-07, 1.19171e-07, 1.12606e-07, 1.06044e-07, 9.94828e-08, 9.29239e-08, 8.63669e-08, 7.98117e-08, 7.32584e-08, 7.84279e-08, 9.40298e-08, 8.83244e-08, 8.26206e-08, 7.69184e-08, 7.12179e-08, 6.55189e-08, 5.98217e-08, 5.4126e-08, 4.8432e-08, 4.27395e-08, 3.70487e-08, 4.65691e-08, 6.96258e-08, 6.50328e-08, 6.04411e-08, 5.58508e-08, 5.12618e-08, 4.66741e-08, 4.20876e-08, 3.75025e-08, 3.29187e-08, 2.83363e-08, 2.37551e-08, 2.94054e-08, 4.41608e-08, 4.03187e-08, 3.64776e-08, 3.26377e-08, 2.87989e-08, 2.49612e-08, 2.11245e-08, 1.7289e-08, 1.34546e-08, 9.6212e-09, 5.78894e-09, 1.38732e-08, 3.25621e-08, 2.95894e-08, 2.66175e-08, 2.36464e-08, 2.06763e-08, 1.77069e-08, 1.47384e-08, 1.17708e-08, 8.80398e-09, 5.83803e-09, 2.87293e-09, 7.08689e-09, 1.76895e-08, 1.52428e-08, 1.27968e-08, 1.03514e-08, 7.90678e-09, 5.46283e-09, 3.01958e-09, 5.77033e-10, -1.86482e-09, -4.30598e-09, -6.74644e-09, -4.12014e-10, 1.37312e-08, 1.19233e-08, 1.0116e-08, 8.30916e-09, 6.50285e-09, 4.69706e-09, 2.89178e-09, 1.08702e-09, -7.17229e-10, -2.52096e-09, -4.32418e-09, -1.83604e-09, 4.471e-09, 2.97767e-09, 1.48476e-09, -7.72033e-12, -1.49978e-09, -2.99141e-09, -4.48261e-09, -5.97339e-09, -7.46374e-09, -8.95367e-09, -1.04432e-08, -5.66165e-09, 4.70044e-09, 3.66282e-09, 2.6255e-09, 1.58847e-09, 5.51737e-10, -4.847e-10, -1.52084e-09, -2.55669e-09, -3.59224e-09, -4.62749e-09, -5.66245e-09, -4.56367e-09, -1.56607e-09, -2.44683e-09, -3.32734e-09, -4.2076e-09, -5.08761e-09, -5.96737e-09, -6.84688e-09, -7.72613e-09, -8.60514e-09, -9.48389e-09, -1.03624e-08, -6.76493e-09, 8.15686e-10, 2.5956e-10, -2.96406e-10, -8.52215e-10, -1.40786e-09, -1.96336e-09, -2.51869e-09, -3.07386e-09, -3.62888e-09, -4.18373e-09, -4.73843e-09, -4.61624e-09, -3.89167e-09, -4.39727e-09, -4.90272e-09, -5.40802e-09, -5.91318e-09, -6.4182e-09, -6.92307e-09, -7.4278e-09, -7.93239e-09, -8.43683e-09, -8.94113e-09, -6.16473e-09, -4.6886e-10, -7.36984e-10, -1.00503e-09, -1.273e-09, -1.5409e-09, -1.80872e-09, -2.07646e-09, -2.34412e-09, -2.61171e-09, -2.87923e-09, -3.14666e-09, -3.66338e-09, -4.40193e-09, -4.68706e-09, -4.97211e-09, -5.25707e-09, -5.54195e-09, -5.82675e-09, -6.11147e-09, -6.39611e-09, -6.68067e-09, -6.96515e-09, -7.24954e-09, -5.01291e-09, -5.32836e-10, -6.35832e-10, -7.38799e-10, -8.41736e-10, -9.44644e-10, -1.04752e-09, -1.15037e-09, -1.25319e-09, -1.35598e-09, -1.45874e-09, -1.56148e-09, -2.47438e-09, -4.10826e-09, -4.26912e-09, -4.42994e-09, -4.59072e-09, -4.75144e-09, -4.91213e-09, -5.07276e-09, -5.23335e-09, -5.3939e-09, -5.5544e-09, -5.71485e-09, -3.82282e-09, -1.04302e-10, -1.17129e-10, -1.29952e-10, -1.42772e-10, -1.55588e-10, -1.684e-10, -1.81209e-10, -1.94014e-10, -2.06815e-10, -2.19613e-10, -2.32407e-10, -1.37867e-09, -3.53359e-09, -3.62783e-09, -3.72203e-09, -3.81621e-09, -3.91037e-09, -4.0045e-09, -4.0986e-09, -4.19267e-09, -4.28672e-09, -4.38074e-09, -4.47473e-09, -2.799e-09, 4.51578e-10, 4.84836e-10, 5.18084e-10, 5.51323e-10, 5.84553e-10, 6.17773e-10, 6.50983e-10, 6.84184e-10, 7.17376e-10, 7.50558e-10, 7.83731e-10, -4.91356e-10, -2.93065e-09, -2.99152e-09, -3.05237e-09, -3.1132e-09, -3.17402e-09, -3.23482e-09, -3.2956e-09, -3.35636e-09, -3.4171e-09, -3.47783e-09, -3.53854e-09, -1.99849e-09, 9.66084e-10, 1.02046e-09, 1.07481e-09, 1.12915e-09, 1.18348e-09, 1.23779e-09, 1.29208e-09, 1.34636e-09, 1.40062e-09, 1.45487e-09, 1.5091e-09, 1.70459e-10, -2.40769e-09, -2.4536e-09, -2.49949e-09, -2.54537e-09, -2.59124e-09, -2.63709e-09, -2.68293e-09, -2.72876e-09, -2.77457e-09, -2.82037e-09, -2.86616e-09, -1.41223e-09, 1.37629e-09, 1.43831e-09, 1.50031e-09, 1.5623e-09, 1.62427e-09, 1.68622e-09, 1.74815e-09, 1.81006e-09, 1.87196e-09, 1.93384e-09, 1.9957e-09, 6.33044e-10, -1.99728e-09, -2.03783e-09, -2.07838e-09, -2.11891e-09, -2.15943e-09, -2.19994e-09, -2.24044e-09, -2.28093e-09, -2.32141e-09, -2.36187e-09, -2.40232e-09, -1.00496e-09, 1.6719e-09, 1.7348e-09, 1.79769e-09, 1.86056e-09, 1.92341e-09, 1.98624e-09, 2.04905e-09, 2.11185e-09, 2.17462e-09, 2.23738e-09, 2.30013e-09, 9.36743e-10, -1.69574e-09, -1.73553e-09, -1.77531e-09, -1.81508e-09, -1.85484e-09, -1.89459e-09, -1.93432e-09, -1.97405e-09, -2.01376e-09, -2.05346e-09, -2.09315e-09, -7.35317e-10, 1.86616e-09, 1.92693e-09, 1.98768e-09, 2.04842e-09, 2.10914e-09, 2.16984e-09, 2.23052e-09, 2.29118e-09, 2.35183e-09, 2.41246e-09, 2.47308e-09]
