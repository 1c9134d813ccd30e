# ----------------------------------------------------------------------------
#  upset_misspelt_pairs.toml    cell file with upset_pairs for upset_pair
# ----------------------------------------------------------------------------

kind = "flip_flop"

[storage]
master = ["MA", "MB", "MF"]
slave  = ["SA", "SB", "SF"]

[[upset_pairs]]
nets   = ["MA", "MB"]
reason = "both master nodes"
