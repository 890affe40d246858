# ----------------------------------------------------------------------
# case_inv_single.toml  generator settings of the single-height inverter
# ----------------------------------------------------------------------

height  = "single"
outputs = ["Y"]

[wiring]
step_limit = 20000000
