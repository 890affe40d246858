# ----------------------------------------------------------------------
# paper_fa18a.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["SUM", "COUT"]
