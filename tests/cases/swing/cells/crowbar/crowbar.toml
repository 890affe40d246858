# ----------------------------------------------------------------------
# crowbar.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
