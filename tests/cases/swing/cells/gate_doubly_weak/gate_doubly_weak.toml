# ----------------------------------------------------------------------
# gate_doubly_weak.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
