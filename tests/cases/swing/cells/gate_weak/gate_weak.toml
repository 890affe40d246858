# ----------------------------------------------------------------------
# gate_weak.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
