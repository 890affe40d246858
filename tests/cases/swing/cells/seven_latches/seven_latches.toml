# ----------------------------------------------------------------------
# seven_latches.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
