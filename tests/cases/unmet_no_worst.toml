# An unmet entry without its worst value.
[[unmet]]
key = "cmrr_dB"
reason = "r"
