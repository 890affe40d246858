# ----------------------------------------------------------------------
# case_garbled.toml  settings with an unreadable function, composition test case
# ----------------------------------------------------------------------

outputs = ["X"]

[function]
X = "A^B%CI"
