# ----------------------------------------------------------------------
# one_driver.toml  swing case settings
# ----------------------------------------------------------------------

outputs = ["Y"]
