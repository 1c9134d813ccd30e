# ----------------------------------------------------------------------------
#  upset_garbled.toml    upset spec with an unclosed array
# ----------------------------------------------------------------------------

pair_distance_um = 2.0
corners = ["tt", "wcs"
