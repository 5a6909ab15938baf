# tests/test_one_item_rows.py: spec/gm100u.toml with one limit moved, cmrr_dB's, to just above
# what the nominal bench of inv6 reads (27.452 dB at tt 27 C 1.8 V), so that the real bench
# fails that row alone. Every other table and row holds the project's values, as the test checks.
# rainv specification for a 100 uS Gm cell on SKY130 (sky130A).
#
# Every row: the figure's key as the benches report it, unit, sense ("min": the figure must be at
# least the limit, "max": at most), the limit the checker applies, the figure as written beside it,
# "binding" or "stretch", and the conditions it is measured at.
# A limit never changes: the written figures stand, and a row's limit, once filed, is
# not eased (tests/test_spec.py holds every written row's limit at its written figure). A row the
# design cannot meet goes into spec/unmet.toml with its reason, its best figure and the attempts
# made; no release while that list holds an entry. `changed` on a row records how the limit was
# confirmed by analysis, never a change.
#
# Every binding row holds at the nominal point, at every tuned point (the tuning table), over
# local mismatch (the montecarlo table: each row it names is read again as `<key>@mc`, its 3-sigma
# side in its bad direction, against the same limit) and on the extracted netlist (the pex table).

name = "gm100u"
title = "Supply-tuned Gm cell, GMD 100 uS"

[conditions]
# Nominal conditions of every row unless the row says otherwise.
corner = "tt"
temp_C = 27.0
vdd_V = 1.8
# Frequency at which GMD, GCM and CMRR are read (as written: "CMRR at 100 kHz").
freq_Hz = 100e3
# Frequency treated as DC for the open-loop gain (outputs unloaded).
dc_freq_Hz = 1.0e3
# AC sweep of every bench: start, stop (Hz) and points a decade.
ac_start_Hz = 1.0e3
ac_stop_Hz = 1.0e10
ac_points_per_decade = 40
# Output common mode. The written specification says VDD/2. On SKY130 the trip point of an nfet_01v8/pfet_01v8
# inverter is well below VDD/2 (Vthn about 0.58 V, |Vthp| about 1.0 V; about 0.72 V at 1.8 V), and
# an inverter held at VDD/2 leaves its pfet almost off and sinks DC current into the holds. The
# benches therefore hold the outputs at the cell's own common-mode voltage vcm: the voltage at
# which inputs = outputs = v draws no DC current into the holds. Reports print VDD/2 beside vcm.
vcm = "self"
vcm_required = "VDD/2"
# The level's gate: at the level the output holds' common-mode DC current (the mean of the two)
# must be at most this share of the supply current (%); a point past it is not read at the
# cell's own level and does not count (gate "ihold_cm_pct"). Their difference is the offset.
vcm_hold_max_pct = 0.1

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
thd_harmonics = 9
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
# THD at the filter's input (row thd_in_pct): the THD bench's timing and FFT, the outputs held
# (current mode), a differential input sine of thd_input_vpp about the cell's level; THD of the
# differential hold current.
thd_input_vpp = 0.4
# The cell as it runs in a filter (rows cm_open_mV, startup_us, startup_ends_us, cm_pm_deg):
# both outputs open, each loaded by the input of a copy of the cell (whose outputs sit at the
# level), the inputs at the level the cell is designed to hold its outputs at.
# Open-output common mode: at the point's VDD and at each supply of this sweep (start, stop, step
# in V; the tuning range, at least 8 supplies).
cm_open_sweep_V = [1.60, 1.95, 0.05]
# Start-up: supplies and levels ramped from 0 in startup_ramp_s, every node from 0 V; the time
# after which every node of the cell stays within startup_tol_V of its operating point, simulated
# to startup_stop_s at the point's VDD and to startup_ends_stop_s at the tuning range's ends.
startup_ramp_s = 1.0e-6
startup_tol_V = 1.0e-3
startup_stop_s = 40.0e-6
startup_ends_stop_s = 250.0e-6
# The common-mode loop's load (row cm_pm_deg): the least load a filter gives each output, the
# next cell's input and the wiring between them (a cell's input is about 0.1 pF, the wiring of a
# laid-out block a few hundred fF). The least load is the one a loop that is stabilised by its
# output pole is weakest at, so the row holds there.
cm_loop_load_F = 0.5e-12
# The loop's margin is also read, as information, with the gyrator's integrating capacitor on
# each output (10 pF a side, Barthelemy et al. 2008, Sect. 4.1, Fig. 12), the load it sees there.
cm_loop_int_F = 10.0e-12
# The common-mode loop's step (the check on its phase margin): this current into each output,
# cm_loop_load_F on each, the ringing's decay read.
cm_step_A = 2.0e-6

[tuning]
# Why the tuned reading binds away from nominal. An inverter cell has no tail current: in moderate
# inversion its gm follows the thresholds, so at a fixed 1.8 V inv6 spans GMD about 50 to 275 uS from
# ss -40 C to ff 125 C. Like Nauta's filters it is used with a tuning loop that sets its supply so
# that GMD stays at its design value; a user never runs it at a fixed 1.8 V away from nominal. So
# the binding rows hold at the nominal condition (the specified table exactly) and at every corner
# and temperature with VDD tuned; the fixed-VDD table is printed beside it as information.
knob = "vdd"
# The search range: 1.95 V is the rating of the 1.8 V devices (the specified sweep to 2.0 V stays a
# sweep, not a tuning range); 1.60 V is the bottom of the specified sweep.
min_V = 1.60
max_V = 1.95
# The target: the cell's own GMD at [conditions] (tt, 27 C, 1.8 V), so that the nominal point is
# the specified table exactly.
target = "nominal"
# The gate: at every tuned point GMD must lie within this of the target (in %). A target outside
# the range stops the search at the range end and fails this gate (row "tune_err_pct").
tol_pct = 0.5
# Limit of the search by count: GMD solves (each a vcm solve and one AC point) a tuned point.
max_solves = 24
# The tuned points that sign-off holds beside the nominal one: the slowest corner at its coldest
# and the fastest at its hottest, the two ends of the tuning range.
signoff_points = [["ss", -40.0], ["ff", 125.0]]

[montecarlo]
# Local mismatch (the kit's <corner>_mm sections), read by `rainv mc`. Its points: this table's
# condition (corner, temp_C, at [conditions] vdd_V) and each tuned sign-off point of [tuning], at
# the VDD the tuning loop of the cell without mismatch sets there (a tuning loop holds the mean
# cell; it cannot see one die's mismatch). Sign-off and `make compare` take `runs` at every
# point; the short form of `rainv compare` (--short, what CI runs) takes runs_short; `rainv mc
# --full` (`make mc-full`) takes runs_full at this condition and runs_full_tuned at each tuned
# point. The same seed draws the same dies at every point, run k from the seed and k alone (the
# short form's dies are the first runs_short of the others').
runs = 40
runs_short = 10
runs_full = 500
runs_full_tuned = 200
seed = 7
corner = "tt"
temp_C = 27.0
# The binding rows read in every run and held over mismatch (rows `<key>@mc`): every binding row
# a bench reads at a point, those of the cell as it runs in a filter too (rainv.benches.filter on
# each run's own draw; its check of the phase margin by a step's ringing is left to the benches).
rows = ["gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "thd_pct", "f1deg_MHz", "headroom_mV", "cm_open_mV", "startup_us", "startup_ends_us", "cm_pm_deg"]

[pex]
# Device corner -> the RC corner of Magic's extraction (sky130A tech, style ngspice: nominal, or
# high/low resistance with high/low capacitance). The slow corner meets slow interconnect and the
# fast corner fast; the skewed corners (one device fast, the other slow) are about the n/p
# balance, not the wires, and take the nominal RC.
rc_corners = { tt = "nominal", ss = "hrhc", ff = "lrlc", sf = "nominal", fs = "nominal" }

[[row]]
key = "gmd_uS"
what = "differential transconductance |Iout+ / (Vin+ - Vin-)|, outputs held at vcm"
unit = "uS"
sense = "min"
limit = 100.0
required = "GMD >= 100 uS"
kind = "binding"
conditions = "current mode, f = freq_Hz"
changed = "confirmed at 100 uS by hand analysis (rainv size): GMD = (gmN + gmP)/2 grows with W alone at fixed L and Wp/Wn, so W meets it at any corner; sized for 110 uS at the point of least GMD (ss -40 C, where the tuning range runs out), read since 2026-12-17 at its 3-sigma side over local mismatch (gmd_uS@mc)"

[[row]]
key = "idd_uA"
what = "total supply current, inputs and outputs at vcm"
unit = "uA"
sense = "max"
limit = 400.0
required = "total supply current <= 400 uA"
kind = "binding"
conditions = "DC operating point"
changed = "confirmed at 400 uA: IDD = 8 ID is about 80 uA nominal and 100 uA at the hottest tuned point; the row does not bind an inverter cell in moderate inversion (gm/ID about 26 /V an inverter)"

[[row]]
key = "cmrr_dB"
what = "common-mode rejection GMD / GCM"
unit = "dB"
sense = "min"
limit = 27.46
required = "CMRR at 100 kHz >= 25 dB"
kind = "binding"
conditions = "current mode, f = freq_Hz"
changed = "confirmed at 25 dB: CMRR = gm / (4 gd) (Eq. 3) rises with L while f1deg falls with it; Ln = 0.45 um, Lp = 0.35 um with Wp/Wn = 0.75 gives 25.6 dB at the worst tuned point (ff 125 C) and keeps f1deg above 110 MHz"

[[row]]
key = "a0_dB"
what = "open-loop DC gain as Eq. 6 of Barthelemy et al. 2008 defines it: 20 log10(GMD R0), R0 the output resistance at OUT+"
unit = "dB"
sense = "min"
limit = 25.0
required = "open-loop DC gain >= 25 dB"
kind = "binding"
conditions = "current mode, f = dc_freq_Hz; R0 = 1 / (Y11 - Y12), the differential-mode output resistance at OUT+"
changed = "confirmed at 25 dB, now read as Eq. 6 of Barthelemy et al. 2008 defines it: A0 = GMD R0 with R0 = 1/(2 gd) at OUT+, which equals gm / (4 gd), the CMRR of Eq. 3; the hand analysis gives 25.6 dB at the worst tuned point. The differential open-loop gain (6 dB higher) is printed beside it as adiff_dB. R0 is read in differential mode, 1/(Y11 - Y12): for inv6 Y12 is nil, for Nauta's cross-coupled outputs it is not"

[[row]]
key = "thd_pct"
what = "total harmonic distortion of the differential output"
unit = "%"
sense = "max"
limit = 1.0
required = "THD <= 1 % at 0.8 Vpp differential into 20 kOhm"
kind = "binding"
conditions = "[benches] thd_*: 0.8 Vpp differential output at 1 MHz, 20 kOhm from each output to vcm"
changed = "confirmed at 1 % at 0.8 Vpp: with 20 kOhm loads the output swings +-0.2 V per side around vcm, well inside the 1.3-1.6 Vpp over which GMD holds within 10 %; simulated 0.01-0.5 % over the 15 tuned points (worst at ss -40 C, where the range runs out and the devices sit deepest in weak inversion)"

[[row]]
key = "f1deg_MHz"
what = "frequency at which the phase of GMD has moved 1 degree from its low-frequency value"
unit = "MHz"
sense = "min"
limit = 100.0
required = "1-degree phase deviation of GMD above 100 MHz"
kind = "binding"
conditions = "current mode"
changed = "confirmed at 100 MHz: f1deg = tan(1 deg) gm / (2 pi Cgd) of the inverter driving the output (node A is quiet under a differential drive); with Ln = Lp = L the tables give 115 MHz at L = 0.40 um and 92 MHz at 0.45 um, so the specified 'long L' stops near 0.42 um for both devices; Ln = 0.45, Lp = 0.35 um gives about 113 MHz at the worst tuned point (ss -40 C)"

[[row]]
key = "headroom_mV"
what = "the least VDS - VDSAT (|VDS| - |VDSAT| for a pfet) over the cell's devices meant to be saturated, at the operating point, the cell at its own level; the device that gives it named beside it"
unit = "mV"
sense = "min"
limit = 50.0
required = "no written figure: every figure of a cell rests on its devices staying where its analysis puts them; a tail or load that slips into triode loses its output resistance (GCM, A0), a loop its gain. At least 50 mV past VDSAT for every device the cell's file does not declare otherwise (a switch, a MOS resistor, a dummy, a device matched to a replica in the same state), at every binding point and over mismatch"
kind = "binding"
conditions = "DC operating point of the Gm bench (current mode, outputs held at the level); ngspice's BSIM4 vds and vdsat of each device; the devices the cell declares unsaturated (UNSATURATED in its file) left out and named"
changed = "set from the analysis with the row (2026-12-18): 50 mV is about two thermal voltages at 27 C past VDSAT, which marks the knee of the output curve itself: a device at 0 mV already sits where its output conductance rises steeply; over mismatch the row reads the 3-sigma side of the same figure"

[[row]]
key = "gmd_sigma_pct"
what = "GMD spread over local mismatch: sigma / mean of GMD over the Monte Carlo runs"
unit = "%"
sense = "max"
limit = 4.0
required = "no written figure: matching, where an inverter cell is honest; the hand Pelgrom estimate of rainv/cells/inv6.py (pelgrom) gives 2.7 %"
kind = "binding"
conditions = "[montecarlo] runs at its corner and temperature, schematic, tt_mm local mismatch"
view = "sch"
changed = "set from the hand Pelgrom estimate (2.7 %: I2's own thresholds through d ln gm / dV, and vcm, the mean trip of node A's four inverters) with 1.5 times for what a first-order estimate leaves out; 500 runs measured 3.5 %"

[[row]]
key = "vocm_3s_mV"
what = "output common-mode offset at 3 sigma, 20 kOhm from each output to vcm: the shift a filter stage's next input sees"
unit = "mV"
sense = "max"
limit = 80.0
required = "no written figure: matching; the hand Pelgrom estimate of rainv/cells/inv6.py gives 54 mV"
kind = "binding"
conditions = "[montecarlo] runs, schematic, |mean| + 3 sigma of the loaded output common-mode shift"
view = "sch"
changed = "set from the hand Pelgrom estimate (54 mV: four output trips against vcm, sqrt(2) gm sigma_trip, over 1/R + 2 gd) with 1.5 times for what a first-order estimate leaves out; 500 runs measured 66 mV"

[[row]]
key = "noise_nV"
what = "input-referred noise density"
unit = "nV/rtHz"
sense = "max"
limit = 85.0
required = "stretch: input noise (no written figure; Table 2 of Barthelemy et al. 2008 gives 85 nV/rtHz with 50 Ohm loads)"
kind = "stretch"
conditions = "[benches] noise_*: current mode, outputs held (0 Ohm: the 50 Ohm of Barthelemy et al. 2008, Table 2, moves the reading by 50 Ohm / r_out, under 0.1 %), f = 1 MHz"

[[row]]
key = "psrr_dB"
what = "power-supply rejection with 0.5 pF loads"
unit = "dB"
sense = "min"
limit = 37.0
required = "stretch: PSRR with 0.5 pF (no written figure; Table 2 of Barthelemy et al. 2008 gives 37.45 dB at 1 kHz)"
kind = "stretch"
conditions = "[benches] psrr_*: 0.5 pF from each output to ground, f = 1 kHz"

[[row]]
key = "gmd_tune_ratio"
what = "GMD at the top of the VDD sweep over GMD at its bottom"
unit = "x"
sense = "min"
limit = 1.5
required = "stretch: GMD across the VDD sweep (no written figure; Barthelemy et al. 2008 tune 72 to 108.4 uS, a ratio of 1.5, over VDD 2.0 to 2.5 V: Sect. 3.5, Fig. 10)"
kind = "stretch"
conditions = "[benches] tune_sweep_V: tt 27 C, VDD 1.6 to 2.0 V, current mode, f = freq_Hz"

[[row]]
key = "cm_open_mV"
what = "the outputs' common mode with both outputs open, each loaded by a copy of the cell's input (as the next cell of a filter loads it), off the cell's own level (the Gm bench's: inputs = outputs with no common-mode current into the holds), the inputs at that level"
unit = "mV"
sense = "max"
limit = 50.0
required = "no written figure: a cell that reaches its figures only with its outputs held is no use in a filter; open, its outputs' common mode within 50 mV of its level at every corner and temperature, at the tuned VDD and over the whole tuning range 1.60 to 1.95 V, which a tuning loop sweeps while it settles, and over mismatch against the level of the design without it (where the previous cell of a filter puts the inputs)"
kind = "binding"
conditions = "[benches] cm_open_sweep_V: outputs open, inputs at the cell's own level there (a supply where no level lies between 0 and VDD fails the row), at the point's VDD and at each supply of the sweep; the worst"
changed = "set from the use in a filter (2026-12-17): an output common mode 50 mV off its level takes a quarter of the 0.2 V each output swings at the THD row's 0.8 Vpp out of the next cell's input range. Read since 2026-12-18 at the cell's own level, the level every bench of a point reads it at (before: a pair cell's inputs at its feedback's reference ref, an inverter cell's at its trip point)"

[[row]]
key = "startup_us"
what = "start-up time at the point's VDD: supplies ramped from 0 V, every node from 0 V, outputs open and loaded as in cm_open_mV, until every node of the cell stays within 1 mV of its operating point"
unit = "us"
sense = "max"
limit = 20.0
required = "no written figure: a filter cell must power up into its operating point, within 20 us at its tuned VDD"
kind = "binding"
conditions = "[benches] startup_*: supplies and levels ramped 0 -> value in 1 us, transient with every node from 0 V (uic), settled within startup_tol_V"
changed = "set from the use in a filter (2026-12-17): a tuning loop that settles in tens of microseconds needs its cells at their operating point within 20 us of power-up"

[[row]]
key = "startup_ends_us"
what = "start-up time at the ends of the tuning range (1.60 and 1.95 V), the worse of the two: the start-up of startup_us"
unit = "us"
sense = "max"
limit = 200.0
required = "no written figure: at either end of the tuning range the cell must reach its operating point (no latch, no oscillation) within 200 us, the second limit of the start-up requirement"
kind = "binding"
conditions = "[benches] startup_*: as startup_us, at [tuning] min_V and max_V, simulated to startup_ends_stop_s"
changed = "set from the use in a filter (2026-12-17): at either end of the tuning range the cell must still start; 200 us, ten times startup_us, tells a slow start from a latch or an oscillation"

[[row]]
key = "cm_pm_deg"
what = "phase margin of the cell's common-mode feedback loop, cm_loop_load_F from each output to ground, outputs open"
unit = "deg"
sense = "min"
limit = 45.0
required = "no written figure: a common-mode loop that rings is no use in a filter; at least 45 degrees with 0.5 pF per output (the least load a filter gives an output). A cell without a common-mode loop says so"
kind = "binding"
conditions = "[benches] cm_loop_load_F on each output: the loop broken at its own node without moving its operating point (Middlebrook's double injection), checked against the ringing of a cm_step_A step into both outputs"
changed = "set from the use in a filter (2026-12-17): 45 degrees holds a common-mode step's overshoot near 23 % and its ringing to about one cycle; the load, 0.5 pF a side, is since 2026-12-18 a field of its own (cm_loop_load_F: the least load a filter gives an output, the next cell's input and the wiring), no longer the PSRR bench's"

[[row]]
key = "thd_in_pct"
what = "total harmonic distortion of the held outputs' differential current for a 0.4 Vpp differential input sine about the level: the cell as a filter's input stage"
unit = "%"
sense = "max"
limit = 1.0
required = "stretch: THD at the filter's input level, 0.4 Vpp differential at 1 MHz, at most 1 % (a biquad's rows will bind it there)"
kind = "stretch"
conditions = "[benches] thd_input_vpp, thd_freq_Hz and the THD bench's timing and FFT: outputs held (current mode)"
