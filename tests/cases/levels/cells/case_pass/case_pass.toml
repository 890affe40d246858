# ----------------------------------------------------------------------
# case_pass.toml  outputs of the level bench's pass-device case
# ----------------------------------------------------------------------

outputs = ["X"]
