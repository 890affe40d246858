# ----------------------------------------------------------------------
# case_nand2.toml  generator settings of the NAND case, all in one half
# ----------------------------------------------------------------------

outputs = ["Y"]

[placement]
half = {XPA = 0, XPB = 0, XNA = 0, XNB = 0}

[wiring]
step_limit = 20000000
