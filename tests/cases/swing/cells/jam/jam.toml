# ----------------------------------------------------------------------
# jam.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["QN"]
