# ----------------------------------------------------------------------
# weak_inner.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
