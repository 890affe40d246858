# ----------------------------------------------------------------------
# fa13b.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["S_N", "CO_N"]
