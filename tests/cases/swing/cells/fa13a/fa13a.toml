# ----------------------------------------------------------------------
# fa13a.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["S_N", "CO_N"]
