# An unmet list that names a stretch row: the list holds binding rows only.
[[unmet]]
key = "noise_nV"
worst = "not measured"
reason = "r"
