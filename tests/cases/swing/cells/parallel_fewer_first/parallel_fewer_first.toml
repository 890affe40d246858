# ----------------------------------------------------------------------
# parallel_fewer_first.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
