# ----------------------------------------------------------------------
# floating_gate.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
