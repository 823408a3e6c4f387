# figures from signoff sim signoff/ostinato.toml model --corner tt (schematic), written by model/bench.py into the run's figures.toml on the working tree of 2026-12-19 with the 14.2 kohm, 0.52 pF loop filter
corner = "tt"
vdd_v = 1.8
temperature_c = 27.0

[reference]
frequency_hz = 5e+07
divide = 16

[pump]
up_a = 1.02175e-05  # up current at vctrl = preset
down_a = 1.02413e-05  # down current at vctrl = preset
preset_v = 1.05114  # vctrl that cp_preset (with cp_hold) settles to
preset_settle_s = 4.59232e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -5.33804e-12  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.184  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.584  # highest

[filter]
r_ohm = 14509.8  # series zero resistor
c1_f = 5.18166e-11  # series capacitor
c2_f = 5.12058e-13  # shunt capacitor

[regulator]
gain = 0.999976  # dc gain from vctrl to vreg
pole_hz = 4.80129e+07  # single-pole fit of vctrl to vreg
offset_v = -4.25561e-05  # vreg minus vctrl at the preset

[ring]
vreg_v = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]  # vreg points of the tables below
band0_hz = [2.52044e+08, 3.66728e+08, 4.86713e+08, 6.09742e+08, 7.33554e+08, 8.55891e+08]
band1_hz = [2.74006e+08, 3.98021e+08, 5.27489e+08, 6.60019e+08, 7.93218e+08, 9.24696e+08]
band2_hz = [2.99158e+08, 4.33726e+08, 5.73881e+08, 7.17085e+08, 8.60799e+08, 1.00249e+09]
band3_hz = [3.30649e+08, 4.78198e+08, 6.314e+08, 7.8755e+08, 9.43943e+08, 1.09787e+09]
band4_hz = [3.65902e+08, 5.27752e+08, 6.95233e+08, 8.65483e+08, 1.03564e+09, 1.20284e+09]
band5_hz = [4.14068e+08, 5.94945e+08, 7.81155e+08, 9.69666e+08, 1.15745e+09, 1.34147e+09]
band6_hz = [4.74195e+08, 6.78034e+08, 8.86529e+08, 1.09651e+09, 1.30479e+09, 1.50821e+09]
band7_hz = [5.58204e+08, 7.92472e+08, 1.02977e+09, 1.26687e+09, 1.50052e+09, 1.72751e+09]
band0_current_a = [0.000438031, 0.000736114, 0.00110969, 0.00155585, 0.0020717, 0.00265433]
band1_current_a = [0.000437952, 0.00073593, 0.00110919, 0.00155482, 0.00206992, 0.00265157]
band2_current_a = [0.000437879, 0.000735736, 0.00110863, 0.00155365, 0.00206789, 0.00264843]
band3_current_a = [0.000437784, 0.000735397, 0.00110775, 0.00155189, 0.00206486, 0.00264371]
band4_current_a = [0.000437672, 0.000735033, 0.0011068, 0.00155, 0.00206162, 0.0026387]
band5_current_a = [0.000437466, 0.00073442, 0.00110517, 0.00154668, 0.0020559, 0.00262981]
band6_current_a = [0.000437135, 0.000733548, 0.00110294, 0.00154221, 0.00204824, 0.00261792]
band7_current_a = [0.000436588, 0.000732039, 0.00109916, 0.00153472, 0.00203545, 0.00259813]
stop_v = 0.634711  # vreg below which the slowest band stops oscillating

[tank]
zero_code = 17.7028  # trim code of zero tank phase at 800 MHz; det_early is high (add capacitance) below it
ring_up_s = 7.57849e-09  # time for the line to settle after it is enabled or the code changes

[model]
band = 4
lock_vreg_v = 1.06162
lock_vctrl_v = 1.06167
gain_hz_per_v = 1.70505e+09
pump_overlap_s = 3.8e-10
release_step_s = 2.5e-10
release_current_a = [3.58598e-07, 1.19057e-05, 6.06216e-06, 2.05629e-06, 1.26263e-06, 9.21657e-07, 9.4284e-07, 9.73318e-07, 9.82857e-07, 9.92393e-07, 9.90222e-07, 9.9216e-07, 1.00106e-06, 1.00996e-06, 1.01885e-06, 1.02775e-06, 8.81422e-07, 6.93801e-07, 6.91221e-07, 6.88642e-07, 6.86063e-07, 6.83486e-07, 6.80909e-07, 6.78333e-07, 5.3405e-07, 4.92877e-07, 4.84496e-07, 4.76118e-07, 4.67742e-07, 4.59369e-07, 4.50999e-07, 4.044e-07, 3.80519e-07, 3.70421e-07, 3.60327e-07, 3.50237e-07, 3.40149e-07, 3.30065e-07, 3.19203e-07, 3.07385e-07, 2.97228e-07, 2.87075e-07, 2.76925e-07, 2.66779e-07, 2.56636e-07, 2.46496e-07, 2.36237e-07, 2.24247e-07, 2.14052e-07, 2.0386e-07, 1.93672e-07, 1.83487e-07, 1.73306e-07, 1.63128e-07, 1.52953e-07, 1.42782e-07, 1.32614e-07, 1.40174e-07, 1.59034e-07, 1.50403e-07, 1.41775e-07, 1.3315e-07, 1.24528e-07, 1.15908e-07, 1.07291e-07, 9.86777e-08, 9.00668e-08, 1.06459e-07, 9.88069e-08, 9.10355e-08, 8.32667e-08, 7.55005e-08, 6.77368e-08, 5.99757e-08, 5.22172e-08, 4.44613e-08, 3.6708e-08, 6.83978e-08, 7.6597e-08, 7.064e-08, 6.46851e-08, 5.87321e-08, 5.27811e-08, 4.68321e-08, 4.0885e-08, 3.49399e-08, 2.89968e-08, 2.30557e-08, 1.71166e-08, 3.45466e-08, 3.80596e-08, 3.31861e-08, 2.83142e-08, 2.34439e-08, 1.85753e-08, 1.37083e-08, 8.84286e-09, 3.97906e-09, -8.83109e-10, -5.74367e-09, -1.06026e-08, 1.75857e-08, 2.60915e-08, 2.27361e-08, 1.93818e-08, 1.60285e-08, 1.26764e-08, 9.32543e-09, 5.97555e-09, 2.62678e-09, -7.20872e-10, -4.06741e-09, -6.10451e-09, 7.80946e-09, 5.079e-09, 2.34945e-09, -3.79196e-10, -3.10693e-09, -5.83376e-09, -8.55968e-09, -1.12847e-08, -1.40088e-08, -1.6732e-08, -1.94543e-08, -1.98942e-08, 7.48065e-09, 5.82959e-09, 4.17907e-09, 2.5291e-09, 8.79675e-10, -7.69198e-10, -2.41752e-09, -4.0653e-09, -5.71253e-09, -7.35921e-09, -9.00535e-09, -1.01369e-08, -5.0017e-09, -6.40546e-09, -7.80876e-09, -9.21159e-09, -1.0614e-08, -1.20159e-08, -1.34173e-08, -1.48182e-08, -1.62187e-08, -1.76188e-08, -1.90184e-08, -1.88584e-08, 3.08266e-10, -3.59748e-10, -1.02754e-09, -1.69511e-09, -2.36246e-09, -3.02958e-09, -3.69649e-09, -4.36317e-09, -5.02963e-09, -5.69587e-09, -6.36189e-09, -7.07773e-09, -8.40343e-09, -9.09222e-09, -9.78079e-09, -1.04691e-08, -1.11572e-08, -1.18451e-08, -1.25327e-08, -1.32202e-08, -1.39074e-08, -1.45943e-08, -1.5281e-08, -1.48571e-08, -8.94979e-10, -1.06095e-09, -1.22686e-09, -1.39271e-09, -1.55851e-09, -1.72426e-09, -1.88995e-09, -2.05559e-09, -2.22117e-09, -2.3867e-09, -2.55217e-09, -3.0913e-09, -8.18641e-09, -8.52674e-09, -8.86696e-09, -9.20707e-09, -9.54706e-09, -9.88694e-09, -1.02267e-08, -1.05664e-08, -1.09059e-08, -1.12453e-08, -1.15847e-08, -1.10622e-08, -3.50016e-11, 2.95731e-11, 9.41263e-11, 1.58658e-10, 2.23168e-10, 2.87657e-10, 3.52125e-10, 4.16571e-10, 4.80995e-10, 5.45398e-10, 6.0978e-10, 1.3429e-10, -6.92258e-09, -7.1111e-09, -7.29955e-09, -7.48794e-09, -7.67627e-09, -7.86454e-09, -8.05274e-09, -8.24088e-09, -8.42896e-09, -8.61698e-09, -8.80493e-09, -8.25894e-09, 1.23388e-09, 1.38982e-09, 1.5457e-09, 1.70154e-09, 1.85732e-09, 2.01306e-09, 2.16874e-09, 2.32437e-09, 2.47994e-09, 2.63547e-09, 2.79094e-09, 2.33074e-09, -5.63462e-09, -5.76763e-09, -5.90059e-09, -6.0335e-09, -6.16637e-09, -6.2992e-09, -6.43198e-09, -6.56472e-09, -6.69741e-09, -6.83006e-09, -6.96267e-09, -6.42315e-09, 2.30976e-09, 2.49205e-09, 2.67428e-09, 2.85644e-09, 3.03855e-09, 3.2206e-09, 3.40258e-09, 3.58451e-09, 3.76637e-09, 3.94818e-09, 4.12992e-09, 3.66766e-09, -4.64499e-09, -4.76501e-09, -4.88499e-09, -5.00493e-09, -5.12484e-09, -5.2447e-09, -5.36452e-09, -5.4843e-09, -5.60404e-09, -5.72375e-09, -5.84341e-09, -5.31956e-09, 3.04893e-09, 3.23075e-09, 3.41251e-09, 3.59421e-09, 3.77585e-09, 3.95743e-09, 4.13895e-09, 4.32041e-09, 4.5018e-09, 4.68314e-09, 4.86442e-09, 4.3964e-09, -3.98657e-09, -4.10954e-09, -4.23247e-09, -4.35535e-09, -4.4782e-09, -4.601e-09, -4.72377e-09, -4.84649e-09, -4.96917e-09, -5.09181e-09, -5.21441e-09, -4.70677e-09, 3.48379e-09, 3.65647e-09, 3.82908e-09, 4.00164e-09, 4.17414e-09, 4.34658e-09, 4.51897e-09, 4.6913e-09, 4.86357e-09, 5.03578e-09, 5.20794e-09, 4.73561e-09, -3.59305e-09, -3.72288e-09, -3.85266e-09, -3.98241e-09, -4.1121e-09, -4.24176e-09, -4.37137e-09, -4.50094e-09, -4.63046e-09, -4.75995e-09, -4.88939e-09, -4.39557e-09, 3.69585e-09, 3.85842e-09, 4.02093e-09, 4.18338e-09, 4.34578e-09, 4.50813e-09, 4.67042e-09, 4.83266e-09, 4.99485e-09, 5.15698e-09, 5.31906e-09, 4.84521e-09, -3.38073e-09, -3.51662e-09, -3.65246e-09, -3.78826e-09, -3.92402e-09, -4.05973e-09, -4.1954e-09, -4.33102e-09, -4.46659e-09, -4.60212e-09, -4.73761e-09, -4.25486e-09, 3.76436e-09, 3.91854e-09, 4.07266e-09, 4.22673e-09, 4.38075e-09, 4.53472e-09, 4.68864e-09, 4.84251e-09, 4.99632e-09, 5.15009e-09, 5.3038e-09, 4.83101e-09, -3.27903e-09, -3.41887e-09, -3.55866e-09, -3.6984e-09, -3.83809e-09, -3.97774e-09, -4.11735e-09, -4.2569e-09, -4.39641e-09, -4.53588e-09, -4.67529e-09, -4.20132e-09, 3.74999e-09, 3.89797e-09, 4.04589e-09, 4.19377e-09, 4.3416e-09, 4.48938e-09, 4.63711e-09, 4.78479e-09, 4.93242e-09, 5.08e-09, 5.22753e-09, 4.75772e-09, -3.23757e-09, -3.37929e-09, -3.52096e-09, -3.66258e-09, -3.80415e-09, -3.94568e-09, -4.08716e-09, -4.2286e-09, -4.36999e-09, -4.51133e-09, -4.65262e-09, -4.18584e-09, 3.69352e-09, 3.83714e-09, 3.9807e-09, 4.12422e-09, 4.26769e-09, 4.41111e-09, 4.55448e-09, 4.69781e-09, 4.84109e-09, 4.98432e-09, 5.1275e-09]
