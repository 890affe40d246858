# ----------------------------------------------------------------------
# nmos_mux.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
