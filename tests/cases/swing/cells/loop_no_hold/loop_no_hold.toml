# ----------------------------------------------------------------------
# loop_no_hold.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["QN"]
