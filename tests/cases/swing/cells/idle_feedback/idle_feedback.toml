# ----------------------------------------------------------------------
# idle_feedback.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
