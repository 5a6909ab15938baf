# Rows given as numbers, not as [[row]] tables.
name = "bad"
row = [1, 2]

[conditions]
corner = "tt"
temp_C = 27.0
vdd_V = 1.8
freq_Hz = 1e5
dc_freq_Hz = 1e3
ac_start_Hz = 1e3
ac_stop_Hz = 1e10
ac_points_per_decade = 40
