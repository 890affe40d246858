# ----------------------------------------------------------------------
# three_state.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
