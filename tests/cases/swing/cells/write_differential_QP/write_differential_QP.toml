# ----------------------------------------------------------------------
# write_differential_QP.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
