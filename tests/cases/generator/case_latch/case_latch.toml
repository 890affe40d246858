# ----------------------------------------------------------------------
# case_latch.toml  generator settings of the latch case, one half
# ----------------------------------------------------------------------

outputs = ["Q", "QN"]

[placement]
half = {XP1 = 0, XN1 = 0, XP2 = 0, XN2 = 0}

[wiring]
step_limit = 20000000
