# ----------------------------------------------------------------------
# parallel_more_first.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
