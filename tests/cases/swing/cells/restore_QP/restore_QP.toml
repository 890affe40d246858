# ----------------------------------------------------------------------
# restore_QP.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
