# ----------------------------------------------------------------------------
#  upset_one_net.toml    cell file with a pair that names one net
# ----------------------------------------------------------------------------

[[upset_pair]]
nets   = ["MA"]
reason = "a pair needs a second net"
