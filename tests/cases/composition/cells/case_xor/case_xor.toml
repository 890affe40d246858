# ----------------------------------------------------------------------
# case_xor.toml  settings of a two-input cell, composition test case
# ----------------------------------------------------------------------

outputs = ["X"]

[function]
X = "A^B"
