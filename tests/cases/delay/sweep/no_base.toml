# a sweep whose base file does not exist
base = "absent.toml"

[[variant]]
name = "lost"
"starved.starve_n.l" = 2.0
