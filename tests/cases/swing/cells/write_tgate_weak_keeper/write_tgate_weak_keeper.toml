# ----------------------------------------------------------------------
# write_tgate_weak_keeper.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["QN"]
