# ----------------------------------------------------------------------
# stack_node.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
