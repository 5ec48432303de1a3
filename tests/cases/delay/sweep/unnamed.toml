# a sweep variant without a name
base = "../e3.toml"

[[variant]]
"starved.starve_n.l" = 2.0
