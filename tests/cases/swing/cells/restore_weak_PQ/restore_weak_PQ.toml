# ----------------------------------------------------------------------
# restore_weak_PQ.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
