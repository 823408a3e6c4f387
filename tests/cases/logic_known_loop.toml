# round-number loop for the plant's own tests: 10 uA into 5 kOhm and 100 pF, 1 GHz/V, divide by 16
corner = "known"
vdd_v = 1.8
temperature_c = 27.0

[reference]
frequency_hz = 50e6
divide = 16

[pump]
up_a = 10e-6
down_a = 10e-6
preset_v = 1.0
preset_settle_s = 1.0e-6
hold_leakage_a = -1.0e-9
rail_low_v = 0.5
rail_high_v = 1.5

[filter]
r_ohm = 5.0e3
c1_f = 100e-12
c2_f = 1e-12

[regulator]
gain = 1.0
pole_hz = 100e6
offset_v = 0.0

[ring]
vreg_v = [0.6, 1.0, 1.4]
band0_hz = [360e6, 600e6, 840e6]
band1_hz = [400e6, 650e6, 900e6]
band2_hz = [450e6, 700e6, 950e6]
band3_hz = [500e6, 750e6, 1000e6]
band4_hz = [400e6, 800e6, 1200e6]
band5_hz = [600e6, 850e6, 1100e6]
band6_hz = [650e6, 900e6, 1150e6]
band7_hz = [700e6, 950e6, 1200e6]
stop_v = 0.3

[tank]
zero_code = 16.3
ring_up_s = 20e-9

[model]
pump_overlap_s = 250e-12

[detector]
settled_code = 16
offset_codes = 0.2
