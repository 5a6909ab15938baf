# An unmet entry whose view is a typo: it would excuse no view.
[[unmet]]
key = "cmrr_dB"
view = "sh"
worst = "24.9 dB"
reason = "r"
