# ----------------------------------------------------------------------
# write_nmos_weak_keeper.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["QN"]
