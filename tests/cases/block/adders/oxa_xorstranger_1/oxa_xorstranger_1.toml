# ----------------------------------------------------------------------
# oxa_xorstranger_1.toml  case of the block netlist generator
# ----------------------------------------------------------------------

outputs = ["X"]

[function]
X  = "A^C"
