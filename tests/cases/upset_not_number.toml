# ----------------------------------------------------------------------------
#  upset_not_number.toml    upset spec with the distance as a string
# ----------------------------------------------------------------------------

pair_distance_um = "2.0"
