# ----------------------------------------------------------------------
# case_inv.toml  generator settings of the inverter case
# ----------------------------------------------------------------------

outputs = ["Y"]

[wiring]
step_limit = 20000000
