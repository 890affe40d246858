# ----------------------------------------------------------------------
# diode_inner.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
