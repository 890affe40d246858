# ----------------------------------------------------------------------
# fa18a_mid_mux.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["S_N", "CO_N"]
