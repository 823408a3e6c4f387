# figures from signoff sim signoff/ostinato.toml model --corner slow (schematic), written by model/bench.py into the run's figures.toml on the working tree of 2026-12-19 with the buffered pump, the resized filter and the low-noise regulator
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
preset_settle_s = 6.03164e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -4.18529e-11  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.232125  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.45522  # highest

[filter]
r_ohm = 10960.2  # series zero resistor
c1_f = 5.12607e-11  # series capacitor
c2_f = 1.65712e-12  # shunt capacitor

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
release_current_a = [-2.10581e-06, 2.09226e-05, 1.4328e-05, 7.17764e-06, 4.57689e-06, 1.63547e-06, 1.58282e-06, 1.36227e-06, 9.88409e-07, 9.92983e-07, 9.97554e-07, 1.00212e-06, 8.45505e-07, 7.94637e-07, 7.96271e-07, 7.97905e-07, 7.99538e-07, 8.0117e-07, 7.4091e-07, 4.19575e-07, 4.15959e-07, 4.12343e-07, 4.0873e-07, 4.05118e-07, 4.01507e-07, 3.97898e-07, 3.94291e-07, 3.90686e-07, 3.23907e-07, 1.98403e-07, 1.92285e-07, 1.8617e-07, 1.80058e-07, 1.73949e-07, 1.67842e-07, 1.61738e-07, 1.55637e-07, 1.49538e-07, 1.43442e-07, 1.37349e-07, 1.31329e-07, 1.25378e-07, 1.19296e-07, 1.13216e-07, 1.0714e-07, 1.01065e-07, 9.49941e-08, 8.89254e-08, 8.28594e-08, 7.67961e-08, 7.07355e-08, 6.46776e-08, 6.67795e-08, 7.64671e-08, 7.07423e-08, 6.502e-08, 5.93002e-08, 5.3583e-08, 4.78683e-08, 4.21562e-08, 3.64466e-08, 3.07396e-08, 2.5035e-08, 1.93331e-08, 2.53596e-08, 4.22892e-08, 3.7062e-08, 3.18371e-08, 2.66146e-08, 2.13943e-08, 1.61764e-08, 1.09608e-08, 5.74754e-09, 5.36581e-10, -4.67206e-09, -9.87838e-09, 4.33009e-09, 3.65871e-08, 3.21611e-08, 2.77371e-08, 2.3315e-08, 1.88949e-08, 1.44768e-08, 1.00607e-08, 5.64646e-09, 1.23423e-09, -3.17604e-09, -7.58434e-09, 5.84231e-10, 2.04447e-08, 1.65432e-08, 1.26435e-08, 8.74553e-09, 4.84928e-09, 9.54773e-10, -2.93801e-09, -6.82905e-09, -1.07184e-08, -1.4606e-08, -1.84918e-08, -5.641e-09, 2.27687e-08, 1.95547e-08, 1.63422e-08, 1.31311e-08, 9.92142e-09, 6.71317e-09, 3.50635e-09, 3.00952e-10, -2.90302e-09, -6.10556e-09, -9.30668e-09, -2.46617e-09, 1.37094e-08, 1.09125e-08, 8.11689e-09, 5.32253e-09, 2.52941e-09, -2.62472e-10, -3.05311e-09, -5.84251e-09, -8.63066e-09, -1.14176e-08, -1.42032e-08, -4.00499e-09, 1.82635e-08, 1.59987e-08, 1.3735e-08, 1.14723e-08, 9.21058e-09, 6.94987e-09, 4.69017e-09, 2.43147e-09, 1.73777e-10, -2.08291e-09, -4.3386e-09, 7.30388e-11, 1.06828e-08, 8.69573e-09, 6.70952e-09, 4.72419e-09, 2.73975e-09, 7.56189e-10, -1.22649e-09, -3.20829e-09, -5.1892e-09, -7.16923e-09, -9.14838e-09, -1.24936e-09, 1.58327e-08, 1.42497e-08, 1.26674e-08, 1.10858e-08, 9.50489e-09, 7.9247e-09, 6.34521e-09, 4.76642e-09, 3.18834e-09, 1.61096e-09, 3.42778e-11, 2.39386e-09, 8.41274e-09, 6.99495e-09, 5.57779e-09, 4.16127e-09, 2.74537e-09, 1.33011e-09, -8.45263e-11, -1.49853e-09, -2.91191e-09, -4.32466e-09, -5.73678e-09, 4.20452e-10, 1.36144e-08, 1.25056e-08, 1.13974e-08, 1.02897e-08, 9.1825e-09, 8.07576e-09, 6.96952e-09, 5.86378e-09, 4.75852e-09, 3.65376e-09, 2.54949e-09, 3.47322e-09, 6.28226e-09, 5.26023e-09, 4.23866e-09, 3.21755e-09, 2.19689e-09, 1.17668e-09, 1.56927e-10, -8.62372e-10, -1.88122e-09, -2.89961e-09, -3.91755e-09, 1.0145e-09, 1.14778e-08, 1.06983e-08, 9.91905e-09, 9.14018e-09, 8.36167e-09, 7.5835e-09, 6.80567e-09, 6.0282e-09, 5.25107e-09, 4.47428e-09, 3.69784e-09, 3.66559e-09, 4.32518e-09, 3.57941e-09, 2.83398e-09, 2.08887e-09, 1.34409e-09, 5.9965e-10, -1.44462e-10, -8.88244e-10, -1.63169e-09, -2.37481e-09, -3.1176e-09, 9.75962e-10, 9.56553e-09, 9.01639e-09, 8.4675e-09, 7.91886e-09, 7.37045e-09, 6.8223e-09, 6.27438e-09, 5.72671e-09, 5.17929e-09, 4.6321e-09, 4.08516e-09, 3.42374e-09, 2.65591e-09, 2.10513e-09, 1.55459e-09, 1.0043e-09, 4.54253e-10, -9.55487e-11, -6.45105e-10, -1.19442e-09, -1.74349e-09, -2.29231e-09, -2.84089e-09, 6.7442e-10, 7.96762e-09, 7.58167e-09, 7.19588e-09, 6.81027e-09, 6.42483e-09, 6.03956e-09, 5.65447e-09, 5.26954e-09, 4.88479e-09, 4.5002e-09, 4.11579e-09, 3.03958e-09, 1.32028e-09, 9.08812e-10, 4.97528e-10, 8.64274e-11, -3.24491e-10, -7.35226e-10, -1.14578e-09, -1.55615e-09, -1.96634e-09, -2.37634e-09, -2.78616e-09, 3.20719e-10, 6.69681e-09, 6.42763e-09, 6.15857e-09, 5.88963e-09, 5.62081e-09, 5.35211e-09, 5.08353e-09, 4.81507e-09, 4.54673e-09, 4.2785e-09, 4.0104e-09, 2.659e-09, 3.00562e-10, -1.03465e-11, -3.21117e-10, -6.31749e-10, -9.42243e-10, -1.2526e-09, -1.56282e-09, -1.8729e-09, -2.18284e-09, -2.49264e-09, -2.80231e-09, 8.24305e-12, 5.71942e-09, 5.53447e-09, 5.3496e-09, 5.16482e-09, 4.98011e-09, 4.79549e-09, 4.61095e-09, 4.42649e-09, 4.24211e-09, 4.05782e-09, 3.87361e-09, 2.33938e-09, -4.49843e-10, -6.87596e-10, -9.25243e-10, -1.16278e-09, -1.40022e-09, -1.63755e-09, -1.87478e-09, -2.1119e-09, -2.34891e-09, -2.58582e-09, -2.82262e-09, -2.34019e-10, 4.98114e-09, 4.85721e-09, 4.73334e-09, 4.60952e-09, 4.48576e-09, 4.36205e-09, 4.2384e-09, 4.1148e-09, 3.99125e-09, 3.86776e-09, 3.74433e-09, 2.09025e-09, -9.86755e-10, -1.17101e-09, -1.35518e-09, -1.53926e-09, -1.72327e-09, -1.90719e-09, -2.09103e-09, -2.27479e-09, -2.45847e-09, -2.64207e-09, -2.82558e-09, -4.07774e-10, 4.42828e-09, 4.34865e-09, 4.26904e-09, 4.18948e-09, 4.10994e-09, 4.03045e-09, 3.95099e-09, 3.87156e-09, 3.79217e-09, 3.71281e-09, 3.63349e-09, 1.90346e-09, -1.36112e-09, -1.5061e-09, -1.65101e-09, -1.79586e-09, -1.94065e-09, -2.08537e-09, -2.23003e-09, -2.37462e-09, -2.51915e-09, -2.66361e-09, -2.80801e-09, -5.24979e-10, 4.01465e-09, 3.96715e-09, 3.91967e-09, 3.87221e-09, 3.82477e-09, 3.77735e-09, 3.72995e-09, 3.68258e-09, 3.63522e-09, 3.58789e-09, 3.54058e-09, 1.76576e-09, -1.61497e-09, -1.73105e-09, -1.84707e-09, -1.96304e-09, -2.07895e-09, -2.19482e-09, -2.31064e-09, -2.4264e-09, -2.54211e-09, -2.65777e-09, -2.77338e-09, -5.99375e-10, 3.70311e-09, 3.67887e-09, 3.65464e-09, 3.63042e-09, 3.60621e-09, 3.58201e-09, 3.55783e-09, 3.53365e-09, 3.50949e-09, 3.48533e-09, 3.46119e-09]
