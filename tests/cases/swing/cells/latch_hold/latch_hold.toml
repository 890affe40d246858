# ----------------------------------------------------------------------
# latch_hold.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["QN"]
