# ----------------------------------------------------------------------
# oxa_stranger_1.toml  case of the block netlist generator
# ----------------------------------------------------------------------

outputs = ["S", "CO"]

[function]
S  = "A^B^CI"
CO = "(A&B)|(A&D)|(B&CI)"
