# ----------------------------------------------------------------------
# case_maj.toml  made-up cell settings, one true carry output
# ----------------------------------------------------------------------

outputs = ["CO"]

[function]
CO = "(A&B)|(A&CI)|(B&CI)"
