# ----------------------------------------------------------------------------
#  upset_unknown_net.toml    cell file with a pair on a net that hv_dfrbp_1 lacks
# ----------------------------------------------------------------------------

[[upset_pair]]
nets   = ["MA", "MX"]
reason = "MX is not in the schematic"
