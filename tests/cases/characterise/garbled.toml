name = "tc"
transitions = [0.02, 0.1
