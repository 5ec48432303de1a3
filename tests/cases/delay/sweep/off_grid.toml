# a sweep variant whose size is off the 0.01 um grid
base = "../e3.toml"

[[variant]]
name = "off"
"starved.starve_n.l" = 2.005
