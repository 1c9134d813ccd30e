# ----------------------------------------------------------------------------
#  upset_no_pairs.toml    cell file with storage nets and no pairs
# ----------------------------------------------------------------------------

kind = "flip_flop"

[storage]
master = ["MA", "MB", "MF"]
slave  = ["SA", "SB", "SF"]
