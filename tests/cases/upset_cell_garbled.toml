# ----------------------------------------------------------------------------
#  upset_cell_garbled.toml    cell file with a pair table left open
# ----------------------------------------------------------------------------

kind = "flip_flop"

[[upset_pair
nets   = ["MA", "MB"]
reason = "both master nodes"
