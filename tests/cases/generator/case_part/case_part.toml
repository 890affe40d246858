# ----------------------------------------------------------------------
# case_part.toml  NAND3 case whose router stops with conflicts left
# ----------------------------------------------------------------------

outputs = ["Y"]

[placement]
half = {XPA = 1, XPB = 1, XPC = 1, XNA = 1, XNB = 1, XNC = 1}

# One round of one attempt leaves conflicts, so z3 completes a wiring held in part.
[wiring]
step_limit = 40000000
rounds     = 1
attempts   = 1
