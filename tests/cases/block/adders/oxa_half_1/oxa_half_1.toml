# ----------------------------------------------------------------------
# oxa_half_1.toml  case of the block netlist generator
# ----------------------------------------------------------------------

outputs = ["S", "CO"]

[function]
S  = "A^B"
CO = "A&B"
