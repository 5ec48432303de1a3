# a sweep that names a size the base does not have
base = "../e3.toml"

[[variant]]
name = "stray"
"starved.starve_q.l" = 2.0
