# figures from signoff sim signoff/ostinato.toml model --corner tt (schematic), written by model/bench.py into the run's figures.toml on the working tree of 2026-12-19 with the buffered pump, the resized filter and the low-noise regulator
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
preset_settle_s = 5.14959e-07  # time for the preset to bring vctrl from 0.6 V to within 10 mV
hold_leakage_a = -5.33804e-12  # net current into vctrl with cp_hold on (negative lowers vctrl)
rail_low_v = 0.184  # lowest vctrl the pump can pull to, with its currents within 10 %
rail_high_v = 1.584  # highest

[filter]
r_ohm = 9312.55  # series zero resistor
c1_f = 5.18158e-11  # series capacitor
c2_f = 1.47781e-12  # shunt capacitor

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
release_current_a = [5.56478e-07, 1.85226e-05, 9.46788e-06, 3.20103e-06, 1.82659e-06, 1.21505e-06, 1.12398e-06, 9.60137e-07, 9.66336e-07, 9.72532e-07, 8.74528e-07, 8.14738e-07, 8.17897e-07, 8.21054e-07, 8.2421e-07, 8.27364e-07, 6.45275e-07, 4.16788e-07, 4.12498e-07, 4.0821e-07, 4.03924e-07, 3.99641e-07, 3.9536e-07, 3.91081e-07, 2.51316e-07, 2.12246e-07, 2.04955e-07, 1.97668e-07, 1.90384e-07, 1.83104e-07, 1.75828e-07, 1.68556e-07, 1.61288e-07, 1.54023e-07, 1.46762e-07, 1.35843e-07, 1.09724e-07, 1.02071e-07, 9.44209e-08, 8.67751e-08, 7.91332e-08, 7.14953e-08, 6.38613e-08, 5.62313e-08, 4.86053e-08, 4.09832e-08, 3.3365e-08, 3.33884e-08, 6.51287e-08, 5.83653e-08, 5.16054e-08, 4.4849e-08, 3.80961e-08, 3.13467e-08, 2.46008e-08, 1.78583e-08, 1.11194e-08, 4.38398e-09, -2.34797e-09, -2.72189e-09, 2.32934e-08, 1.72732e-08, 1.12562e-08, 5.24222e-09, -7.68611e-10, -6.77633e-09, -1.27809e-08, -1.87824e-08, -2.47808e-08, -3.07761e-08, -3.67683e-08, -3.04958e-08, 2.66929e-08, 2.20632e-08, 1.7436e-08, 1.28111e-08, 8.1887e-09, 3.56865e-09, -1.049e-09, -5.66427e-09, -1.02771e-08, -1.48876e-08, -1.94957e-08, -1.86692e-08, 4.71557e-09, 7.14155e-10, -3.28519e-09, -7.28247e-09, -1.12777e-08, -1.52708e-08, -1.92619e-08, -2.32509e-08, -2.72378e-08, -3.12227e-08, -3.52055e-08, -2.9334e-08, 1.74484e-08, 1.45591e-08, 1.16713e-08, 8.78498e-09, 5.90017e-09, 3.01686e-09, 1.35049e-10, -2.74527e-09, -5.62411e-09, -8.50144e-09, -1.13773e-08, -1.11745e-08, 1.80669e-09, -7.25093e-10, -3.25556e-09, -5.78472e-09, -8.31257e-09, -1.08391e-08, -1.33643e-08, -1.58883e-08, -1.84109e-08, -2.09322e-08, -2.34522e-08, -1.88019e-08, 1.56173e-08, 1.38924e-08, 1.21684e-08, 1.04453e-08, 8.72311e-09, 7.00179e-09, 5.28137e-09, 3.56184e-09, 1.84319e-09, 1.25439e-10, -1.59142e-09, -2.30992e-09, 1.11428e-09, -4.89831e-10, -2.09311e-09, -3.69556e-09, -5.29718e-09, -6.89797e-09, -8.49793e-09, -1.00971e-08, -1.16954e-08, -1.32928e-08, -1.48895e-08, -1.11766e-08, 1.45801e-08, 1.35718e-08, 1.2564e-08, 1.15568e-08, 1.05501e-08, 9.54387e-09, 8.53819e-09, 7.53304e-09, 6.52841e-09, 5.5243e-09, 4.52071e-09, 3.119e-09, 6.25418e-11, -9.83486e-10, -2.02897e-09, -3.07392e-09, -4.11832e-09, -5.16218e-09, -6.2055e-09, -7.24829e-09, -8.29053e-09, -9.33223e-09, -1.03734e-08, -7.24547e-09, 1.31919e-08, 1.26124e-08, 1.20332e-08, 1.14543e-08, 1.08757e-08, 1.02974e-08, 9.71946e-09, 9.14177e-09, 8.56438e-09, 7.98729e-09, 7.4105e-09, 5.60566e-09, -1.29928e-09, -2.01074e-09, -2.72183e-09, -3.43255e-09, -4.14291e-09, -4.8529e-09, -5.56252e-09, -6.27177e-09, -6.98065e-09, -7.68917e-09, -8.39732e-09, -5.61407e-09, 1.16653e-08, 1.13435e-08, 1.10219e-08, 1.07005e-08, 1.03792e-08, 1.00581e-08, 9.73721e-09, 9.41645e-09, 9.09585e-09, 8.77541e-09, 8.45514e-09, 6.43788e-09, -2.62631e-09, -3.13338e-09, -3.6402e-09, -4.14675e-09, -4.65304e-09, -5.15907e-09, -5.66483e-09, -6.17033e-09, -6.67557e-09, -7.18055e-09, -7.68527e-09, -5.10551e-09, 1.0281e-08, 1.01175e-08, 9.954e-09, 9.79062e-09, 9.62733e-09, 9.46412e-09, 9.301e-09, 9.13796e-09, 8.97501e-09, 8.81214e-09, 8.64935e-09, 6.52866e-09, -3.72207e-09, -4.10069e-09, -4.47912e-09, -4.85735e-09, -5.23539e-09, -5.61323e-09, -5.99088e-09, -6.36833e-09, -6.74558e-09, -7.12264e-09, -7.49951e-09, -5.04579e-09, 9.16062e-09, 9.09672e-09, 9.03284e-09, 8.969e-09, 8.9052e-09, 8.84142e-09, 8.77768e-09, 8.71398e-09, 8.6503e-09, 8.58666e-09, 8.52305e-09, 6.35728e-09, -4.53736e-09, -4.83287e-09, -5.12824e-09, -5.42345e-09, -5.71851e-09, -6.01341e-09, -6.30816e-09, -6.60276e-09, -6.89721e-09, -7.19151e-09, -7.48565e-09, -5.1166e-09, 8.31027e-09, 8.31049e-09, 8.31071e-09, 8.31093e-09, 8.31115e-09, 8.31137e-09, 8.31158e-09, 8.3118e-09, 8.31202e-09, 8.31224e-09, 8.31246e-09, 6.13235e-09, -5.10103e-09, -5.34145e-09, -5.58173e-09, -5.8219e-09, -6.06194e-09, -6.30185e-09, -6.54164e-09, -6.78131e-09, -7.02085e-09, -7.26027e-09, -7.49956e-09, -5.19275e-09, 7.68579e-09, 7.72785e-09, 7.7699e-09, 7.81192e-09, 7.85391e-09, 7.89589e-09, 7.93785e-09, 7.97978e-09, 8.02169e-09, 8.06358e-09, 8.10545e-09, 5.92743e-09, -5.46805e-09, -5.67124e-09, -5.87432e-09, -6.0773e-09, -6.28017e-09, -6.48294e-09, -6.68561e-09, -6.88817e-09, -7.09062e-09, -7.29297e-09, -7.49522e-09, -5.23787e-09, 7.23204e-09, 7.30154e-09, 7.37102e-09, 7.44045e-09, 7.50985e-09, 7.57922e-09, 7.64855e-09, 7.71784e-09, 7.7871e-09, 7.85632e-09, 7.9255e-09, 5.75865e-09, -5.69275e-09, -5.87045e-09, -6.04806e-09, -6.22557e-09, -6.40299e-09, -6.58032e-09, -6.75756e-09, -6.9347e-09, -7.11176e-09, -7.28872e-09, -7.46559e-09, -5.24995e-09, 6.89978e-09, 6.98723e-09, 7.07462e-09, 7.16197e-09, 7.24928e-09, 7.33654e-09, 7.42376e-09, 7.51093e-09, 7.59805e-09, 7.68513e-09, 7.77217e-09, 5.62177e-09, -5.81894e-09, -5.97897e-09, -6.13891e-09, -6.29878e-09, -6.45856e-09, -6.61825e-09, -6.77787e-09, -6.9374e-09, -7.09685e-09, -7.25621e-09, -7.4155e-09, -5.23657e-09, 6.65096e-09, 6.74997e-09, 6.84892e-09, 6.94783e-09, 7.04669e-09, 7.14549e-09, 7.24424e-09, 7.34295e-09, 7.4416e-09, 7.5402e-09, 7.63874e-09, 5.50806e-09, -5.87886e-09, -6.02648e-09, -6.17403e-09, -6.32151e-09, -6.4689e-09, -6.61623e-09, -6.76347e-09, -6.91064e-09, -7.05773e-09, -7.20475e-09, -7.35169e-09, -5.20611e-09, 6.45836e-09, 6.56465e-09, 6.67089e-09, 6.77707e-09, 6.8832e-09, 6.98927e-09, 7.09528e-09, 7.20125e-09, 7.30715e-09, 7.413e-09, 7.5188e-09, 5.4099e-09, -5.89488e-09, -6.03366e-09, -6.17237e-09, -6.31102e-09]
