# ----------------------------------------------------------------------
# write_differential_PQ.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
