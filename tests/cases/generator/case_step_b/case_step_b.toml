# ----------------------------------------------------------------------
# case_step_b.toml  generator settings of the exchanged step case
# ----------------------------------------------------------------------

outputs = ["Y"]

[placement]
half = {XPA = 0, XPB = 0, XNA = 0, XNB = 0}

[wiring]
step_limit = 20000000
