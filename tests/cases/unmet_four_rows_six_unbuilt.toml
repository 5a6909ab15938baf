# An unmet list in both parts, for the one-item cases of tests/test_one_item_flow.py.
#
# Part 1: the four binding rows spec/unmet.toml lists today, each made to fail by the stubbed
# sign-off there (the tuning gate for every view, so on sch and pex; the three Monte Carlo rows on
# sch). Part 2: one thing of each kind under a name rainv does not give, so never built; a test
# adds the one entry it plants.

[[unmet]]
key = "tune_err_pct"
worst = "just past the tolerance at every tuned point, schematic and extracted"
reason = "the tuning range does not cover every corner and temperature"

[[unmet]]
key = "cmrr_dB@mc"
view = "sch"
worst = "just under 25 dB at 3 sigma at every Monte Carlo point"
reason = "an inverter cell rejects the common mode by the match of its inverters"
attempts = ["scale W and L of every device: f1deg falls faster than CMRR rises"]

[[unmet]]
key = "f1deg_MHz@mc"
view = "sch"
worst = "just under 100 MHz at 3 sigma at every Monte Carlo point"
reason = "node A's mismatch leaks a phase of its own into the output"

[[unmet]]
key = "a0_dB@mc"
view = "sch"
worst = "just under 25 dB at 3 sigma at every Monte Carlo point"
reason = "A0's spread over mismatch exceeds its margin at the hot end of the tuning"

[[unbuilt]]
kind = "cell"
name = "spare_cell"
what = "a cell rainv does not name"
closes = "never: a stand-in that stays unbuilt"

[[unbuilt]]
kind = "verb"
name = "spare-verb"
what = "a command rainv does not name"
closes = "never: a stand-in that stays unbuilt"

[[unbuilt]]
kind = "view"
name = "spare_view"
what = "a view rainv does not name"
closes = "never: a stand-in that stays unbuilt"

[[unbuilt]]
kind = "primitive"
name = "spare_primitive"
what = "a layout primitive rainv does not name"
closes = "never: a stand-in that stays unbuilt"

[[unbuilt]]
kind = "row"
name = "spare_row_mV"
what = "a spec row rainv does not name"
closes = "never: a stand-in that stays unbuilt"

[[unbuilt]]
kind = "fault"
name = "spare_fault"
what = "a planted fault rainv does not name"
closes = "never: a stand-in that stays unbuilt"
