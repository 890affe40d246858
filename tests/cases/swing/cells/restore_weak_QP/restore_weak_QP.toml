# ----------------------------------------------------------------------
# restore_weak_QP.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
