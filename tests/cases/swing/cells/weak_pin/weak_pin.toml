# ----------------------------------------------------------------------
# weak_pin.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
