# ----------------------------------------------------------------------------
#  upset_far.toml    upset spec asking more than hv_dfrbp_1 is drawn with
# ----------------------------------------------------------------------------

pair_distance_um = 2.5
