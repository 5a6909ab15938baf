# The tuning gate listed for every view and again for the schematic: the second entry could only
# hide a stale copy of the first.
[[unmet]]
key = "tune_err_pct"
worst = "3.06 % at ss -40 C"
reason = "r"

[[unmet]]
key = "tune_err_pct"
view = "sch"
worst = "3.06 % at ss -40 C"
reason = "r"
