# [tuning] with a knob other than the supply
name = "bad_tuning"
[conditions]
corner = "tt"
temp_C = 27.0
vdd_V = 1.8
freq_Hz = 1e5
dc_freq_Hz = 1e3
ac_start_Hz = 1e3
ac_stop_Hz = 1e10
ac_points_per_decade = 40

[tuning]
knob = "ibias"
min_V = 1.6
max_V = 1.95
target = "nominal"
tol_pct = 0.5
max_solves = 24
signoff_points = [["ss", -40.0]]

[[row]]
key = "gmd_uS"
what = "w"
unit = "uS"
required = "b"
kind = "binding"
conditions = "c"
sense = "min"
limit = 100.0
