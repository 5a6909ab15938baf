# [benches] asking for THD from the fundamental alone (harmonics up to 1)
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

[benches]
# Conditions of the benches beside the current-mode Gm bench; every row that uses one names it.
# THD (row thd_pct): a transient at a coherent input frequency well below f1deg, a load from each
# output to a bench source at vcm, the input amplitude set from the small-signal gain so that the
# differential output is thd_vpp (the transient's fundamental must land within thd_amp_tol_pct
# of it, or the amplitude is corrected once), thd_settle_periods discarded, then thd_periods on a
# uniform grid of thd_points_per_period, harmonics 2 to thd_harmonics from an FFT without window.
thd_freq_Hz = 1.0e6
thd_vpp = 0.8
thd_load_ohm = 20.0e3
thd_settle_periods = 3
thd_periods = 8
thd_points_per_period = 256
thd_harmonics = 1
thd_amp_tol_pct = 2.0
# Input-referred noise (row noise_nV): .noise of the outp hold current in current mode, divided by
# GMD at each frequency; the density at noise_freq_Hz, and the noise integrated over noise_band_Hz.
noise_freq_Hz = 1.0e6
noise_band_Hz = [1.0e3, 100.0e6]
noise_points_per_decade = 20
# PSRR (row psrr_dB): differential gain over the gain from VDD to outp, outputs loaded by psrr_load_F
# to ground only (open otherwise), at psrr_freq_Hz.
psrr_freq_Hz = 1.0e3
psrr_load_F = 0.5e-12
# Output swing (reported beside the rows, Table 2 of Barthelemy et al. 2008): the range of the
# outp hold voltage over which GMD, read from DC sweeps at Vin+ - Vin- = +-swing_dvin_V, stays
# within swing_gmd_drop_pct of its value at vcm; swept in swing_step_V steps.
swing_gmd_drop_pct = 10.0
swing_dvin_V = 1.0e-3
swing_step_V = 5.0e-3
# GMD across VDD (row gmd_tune_ratio): the nominal corner and temperature over the specified sweep
# (start, stop, step in V); the ratio of GMD at the top to GMD at the bottom.
tune_sweep_V = [1.6, 2.0, 0.1]
thd_input_vpp = 0.4
cm_open_sweep_V = [1.60, 1.95, 0.05]
startup_ramp_s = 1.0e-6
startup_tol_V = 1.0e-3
startup_stop_s = 40.0e-6
startup_ends_stop_s = 250.0e-6
cm_loop_load_F = 0.5e-12
cm_loop_int_F = 10.0e-12
cm_step_A = 2.0e-6

[tuning]
knob = "vdd"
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
