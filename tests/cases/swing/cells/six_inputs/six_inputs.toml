# ----------------------------------------------------------------------
# six_inputs.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
