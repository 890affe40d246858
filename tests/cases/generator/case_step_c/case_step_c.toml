# ----------------------------------------------------------------------
# case_step_c.toml  generator settings of the NAND3 case, upper half
# ----------------------------------------------------------------------

outputs = ["Y"]

[placement]
half = {XPA = 1, XPB = 1, XPC = 1, XNA = 1, XNB = 1, XNC = 1}

[wiring]
step_limit = 40000000
