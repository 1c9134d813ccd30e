# ----------------------------------------------------------------------------
#  upset_no_reason.toml    cell file with a pair that gives no reason
# ----------------------------------------------------------------------------

[[upset_pair]]
nets   = ["MA", "MB"]
reason = "both master nodes"

[[upset_pair]]
nets = ["SA", "SB"]
