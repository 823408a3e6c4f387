# written by tb/plant_files.py from runs of commit ce85ac8: the model bench's model/tt/figures.toml, with tank.zero_code and [detector] from the taps bench's nominal run taps/tt/run.log
corner = "tt"
vdd_v = 1.8
temperature_c = 27.0

[reference]
frequency_hz = 5e+07
divide = 16

[pump]
up_a = 1.27967e-05  # up current at vctrl = preset
down_a = 1.28681e-05  # down current at vctrl = preset
preset_v = 1.0505  # vctrl that cp_preset (with cp_hold) settles to
preset_settle_s = 4.26933e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -5.31315e-12  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.208  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.552  # highest

[filter]
r_ohm = 6064.27  # series zero resistor
c1_f = 5.4863e-11  # series capacitor
c2_f = 9.94282e-13  # shunt capacitor

[regulator]
gain = 0.999829  # dc gain from vctrl to vreg
pole_hz = 4.97407e+07  # single-pole fit of vctrl to vreg
offset_v = -0.000187117  # vreg minus vctrl at the preset

[ring]
vreg_v = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]  # vreg points of the tables below
band0_hz = [2.52043e+08, 3.66727e+08, 4.86713e+08, 6.09742e+08, 7.33554e+08, 8.55891e+08]
band1_hz = [2.74006e+08, 3.98021e+08, 5.27489e+08, 6.60019e+08, 7.93218e+08, 9.24696e+08]
band2_hz = [2.99158e+08, 4.33726e+08, 5.73881e+08, 7.17085e+08, 8.608e+08, 1.00249e+09]
band3_hz = [3.3065e+08, 4.78198e+08, 6.314e+08, 7.8755e+08, 9.43943e+08, 1.09787e+09]
band4_hz = [3.65902e+08, 5.27752e+08, 6.95233e+08, 8.65483e+08, 1.03564e+09, 1.20284e+09]
band5_hz = [4.14066e+08, 5.94944e+08, 7.81155e+08, 9.69667e+08, 1.15745e+09, 1.34147e+09]
band6_hz = [4.74195e+08, 6.78034e+08, 8.86528e+08, 1.09651e+09, 1.30479e+09, 1.50821e+09]
band7_hz = [5.58206e+08, 7.92472e+08, 1.02977e+09, 1.26687e+09, 1.50052e+09, 1.72751e+09]
band0_current_a = [0.000438027, 0.000736114, 0.00110969, 0.00155585, 0.0020717, 0.00265433]
band1_current_a = [0.000437949, 0.000735931, 0.00110919, 0.00155482, 0.00206992, 0.00265157]
band2_current_a = [0.000437875, 0.000735737, 0.00110863, 0.00155365, 0.00206789, 0.00264843]
band3_current_a = [0.000437781, 0.000735398, 0.00110775, 0.00155189, 0.00206486, 0.00264371]
band4_current_a = [0.000437669, 0.000735034, 0.0011068, 0.00155, 0.00206162, 0.0026387]
band5_current_a = [0.000437461, 0.00073442, 0.00110517, 0.00154668, 0.0020559, 0.00262982]
band6_current_a = [0.000437131, 0.000733548, 0.00110294, 0.00154221, 0.00204824, 0.00261793]
band7_current_a = [0.000436586, 0.00073204, 0.00109916, 0.00153472, 0.00203545, 0.00259813]
stop_v = 0.52326  # vreg below which the slowest band stops oscillating

[tank]
zero_code = 14.4648  # trim code of zero tank phase at 800 MHz, from the taps bench
ring_up_s = 1.32077e-08  # time for the line to settle after it is enabled or the code changes
model_zero_code = 11.7299  # the model bench's own zero code, not used by the plant

[model]
band = 4
lock_vreg_v = 1.06162
lock_vctrl_v = 1.06181
gain_hz_per_v = 1.70505e+09
pump_overlap_s = 3.8e-10
release_step_s = 2.5e-10
release_current_a = [1.65426e-06, 2.28501e-05, 1.05021e-05, 3.68591e-06, 2.23504e-06, 1.58209e-06, 1.53314e-06, 1.44754e-06, 1.4442e-06, 1.44086e-06, 1.37038e-06, 1.31878e-06, 1.31088e-06, 1.30298e-06, 1.29509e-06, 1.2872e-06, 1.05139e-06, 8.36922e-07, 8.11798e-07, 7.86693e-07, 7.61606e-07, 7.36539e-07, 7.1149e-07, 6.73536e-07, 5.42293e-07, 5.12486e-07, 4.82701e-07, 4.52939e-07, 4.23199e-07, 3.93481e-07, 3.63786e-07, 3.34113e-07, 3.04463e-07, 2.94115e-07, 3.33635e-07, 3.07607e-07, 2.81599e-07, 2.5561e-07, 2.29641e-07, 2.03691e-07, 1.77761e-07, 1.5185e-07, 1.25959e-07, 1.00087e-07, 1.69946e-07, 1.91776e-07, 1.71621e-07, 1.51482e-07, 1.31357e-07, 1.11248e-07, 9.11539e-08, 7.10748e-08, 5.10108e-08, 3.09619e-08, 1.09281e-08, -9.09074e-09, 5.52573e-08, 7.72747e-08, 6.22882e-08, 4.73131e-08, 3.23492e-08, 1.73965e-08, 2.45504e-09, -1.24752e-08, -2.73942e-08, -4.2302e-08, -5.71986e-08, -7.2084e-08, 5.01232e-09, 3.59494e-08, 2.65353e-08, 1.71282e-08, 7.72821e-09, -1.66472e-09, -1.10506e-08, -2.04294e-08, -2.98012e-08, -3.91659e-08, -4.85236e-08, -5.78743e-08, -1.66455e-08, -5.87361e-09, -1.24192e-08, -1.89598e-08, -2.54955e-08, -3.20263e-08, -3.85522e-08, -4.50732e-08, -5.15893e-08, -5.81006e-08, -6.46069e-08, -5.09106e-08, -1.26529e-09, -4.69224e-09, -8.11661e-09, -1.15384e-08, -1.49576e-08, -1.83743e-08, -2.17884e-08, -2.51999e-08, -2.86089e-08, -3.20153e-08, -3.54192e-08, -3.19847e-08, -1.63825e-08, -1.87414e-08, -2.10986e-08, -2.3454e-08, -2.58077e-08, -2.81595e-08, -3.05096e-08, -3.2858e-08, -3.52045e-08, -3.75494e-08, -3.98924e-08, -3.18631e-08, -5.37614e-09, -6.14031e-09, -6.90391e-09, -7.66693e-09, -8.42938e-09, -9.19126e-09, -9.95256e-09, -1.07133e-08, -1.14735e-08, -1.2233e-08, -1.29921e-08, -1.3641e-08, -1.40946e-08, -1.48353e-08, -1.55755e-08, -1.6315e-08, -1.70541e-08, -1.77926e-08, -1.85305e-08, -1.92678e-08, -2.00047e-08, -2.07409e-08, -2.14766e-08, -1.6508e-08, -1.38814e-09, -1.25671e-09, -1.12538e-09, -9.94157e-10, -8.63027e-10, -7.31997e-10, -6.01064e-10, -4.70231e-10, -3.39495e-10, -2.08857e-10, -7.83181e-11, -2.59853e-09, -9.836e-09, -1.0108e-08, -1.03797e-08, -1.06512e-08, -1.09226e-08, -1.11937e-08, -1.14647e-08, -1.17354e-08, -1.20059e-08, -1.22763e-08, -1.25464e-08, -8.80021e-09, 2.09326e-09, 2.43314e-09, 2.77275e-09, 3.11211e-09, 3.45122e-09, 3.79007e-09, 4.12867e-09, 4.46701e-09, 4.8051e-09, 5.14294e-09, 5.48052e-09, 2.31139e-09, -7.09815e-09, -7.29338e-09, -7.48847e-09, -7.68342e-09, -7.87821e-09, -8.07286e-09, -8.26736e-09, -8.46172e-09, -8.65593e-09, -8.85e-09, -9.04392e-09, -5.6997e-09, 3.94096e-09, 4.28432e-09, 4.62742e-09, 4.97026e-09, 5.31285e-09, 5.65518e-09, 5.99725e-09, 6.33907e-09, 6.68062e-09, 7.02193e-09, 7.36297e-09, 4.04794e-09, -5.77333e-09, -5.98778e-09, -6.20206e-09, -6.41618e-09, -6.63014e-09, -6.84394e-09, -7.05758e-09, -7.27106e-09, -7.48438e-09, -7.69754e-09, -7.91054e-09, -4.67249e-09, 4.70698e-09, 5.01809e-09, 5.32896e-09, 5.6396e-09, 5.95e-09, 6.26017e-09, 6.57011e-09, 6.87982e-09, 7.18929e-09, 7.49853e-09, 7.80754e-09, 4.50649e-09, -5.21894e-09, -5.45837e-09, -5.69762e-09, -5.93669e-09, -6.17558e-09, -6.41429e-09, -6.65283e-09, -6.89118e-09, -7.12935e-09, -7.36735e-09, -7.60516e-09, -4.3932e-09, 4.95792e-09, 5.24407e-09, 5.53e-09, 5.81572e-09, 6.10122e-09, 6.38651e-09, 6.67159e-09, 6.95645e-09, 7.2411e-09, 7.52553e-09, 7.80975e-09, 4.56007e-09, -4.97845e-09, -5.23106e-09, -5.48348e-09, -5.73571e-09, -5.98775e-09, -6.2396e-09, -6.49126e-09, -6.74273e-09, -6.99402e-09, -7.24511e-09, -7.49602e-09, -4.30211e-09, 5.02214e-09, 5.29447e-09, 5.5666e-09, 5.83853e-09, 6.11025e-09, 6.38177e-09, 6.65308e-09, 6.92419e-09, 7.1951e-09, 7.4658e-09, 7.7363e-09, 4.53529e-09, -4.84353e-09, -5.10036e-09, -5.357e-09, -5.61345e-09, -5.8697e-09, -6.12577e-09, -6.38164e-09, -6.63731e-09, -6.8928e-09, -7.14809e-09, -7.40319e-09, -4.23419e-09, 5.02827e-09, 5.29327e-09, 5.55808e-09, 5.82269e-09, 6.08709e-09, 6.3513e-09, 6.61531e-09, 6.87913e-09, 7.14274e-09, 7.40616e-09, 7.66937e-09, 4.5106e-09, -4.73787e-09, -4.99446e-09, -5.25085e-09, -5.50705e-09, -5.76306e-09, -6.01887e-09, -6.2745e-09, -6.52993e-09, -6.78517e-09, -7.04021e-09, -7.29507e-09, -4.15785e-09, 5.01583e-09, 5.27622e-09, 5.53641e-09, 5.79641e-09, 6.05622e-09, 6.31583e-09, 6.57524e-09, 6.83446e-09, 7.09348e-09, 7.35231e-09, 7.61095e-09, 4.49006e-09, -4.64497e-09, -4.89968e-09, -5.15421e-09, -5.40854e-09, -5.66268e-09, -5.91663e-09, -6.17039e-09, -6.42396e-09, -6.67734e-09, -6.93053e-09, -7.18353e-09, -4.08148e-09, 4.99115e-09, 5.24777e-09, 5.50421e-09, 5.76045e-09, 6.01649e-09, 6.27235e-09, 6.52801e-09, 6.78348e-09, 7.03876e-09, 7.29385e-09, 7.54875e-09, 4.46314e-09, -4.56715e-09, -4.81967e-09, -5.07201e-09, -5.32415e-09, -5.57611e-09, -5.82788e-09, -6.07946e-09, -6.33084e-09, -6.58204e-09, -6.83306e-09, -7.08388e-09, -4.0183e-09, 4.94909e-09, 5.20202e-09, 5.45477e-09, 5.70732e-09, 5.95968e-09, 6.21186e-09, 6.46384e-09, 6.71564e-09, 6.96724e-09, 7.21866e-09, 7.46989e-09, 4.42106e-09, -4.50048e-09, -4.75053e-09, -5.00039e-09, -5.25006e-09, -5.49954e-09, -5.74884e-09, -5.99795e-09, -6.24687e-09, -6.49561e-09, -6.74416e-09, -6.99252e-09, -3.96412e-09, 4.89555e-09, 5.14492e-09, 5.39411e-09, 5.64311e-09, 5.89192e-09, 6.14054e-09, 6.38898e-09, 6.63723e-09, 6.8853e-09, 7.13318e-09, 7.38087e-09, 4.36788e-09, -4.44773e-09, -4.69534e-09, -4.94275e-09, -5.18998e-09, -5.43702e-09, -5.68388e-09, -5.93055e-09, -6.17704e-09]

[detector]
settled_code = 15  # code that the taps bench's search settled on
offset_codes = 1.03522  # det_early is high below zero_code plus this offset
