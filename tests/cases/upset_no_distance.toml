# ----------------------------------------------------------------------------
#  upset_no_distance.toml    upset spec without the pair distance
# ----------------------------------------------------------------------------

tau_rise_ps = 5.0
tau_fall_ps = 50.0
