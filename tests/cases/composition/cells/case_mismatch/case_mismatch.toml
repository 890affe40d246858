# ----------------------------------------------------------------------
# case_mismatch.toml  made-up cell settings, an output without function
# ----------------------------------------------------------------------

outputs = ["S", "CO"]

[function]
CO = "(A&B)|(A&CI)|(B&CI)"
