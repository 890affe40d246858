# ----------------------------------------------------------------------
# two_drivers.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
