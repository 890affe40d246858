# ----------------------------------------------------------------------
# characterise  ngspice characterisation, Liberty and Verilog views
# ----------------------------------------------------------------------


class CharacteriseError(Exception):
    pass
