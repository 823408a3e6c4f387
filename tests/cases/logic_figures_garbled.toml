# figures file cut short in the middle of a table
corner = "tt"

[reference]
frequency_hz = 50e6
divide = 16

[pump]
up_a = 10.0e-6
down_a = = 10.0e-6
preset_v = [1.05
