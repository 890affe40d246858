outputs = ["S", "CO"
