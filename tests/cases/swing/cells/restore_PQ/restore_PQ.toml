# ----------------------------------------------------------------------
# restore_PQ.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
