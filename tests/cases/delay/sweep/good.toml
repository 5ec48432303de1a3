# ------------------------------------------------------------------------------
# good.toml   two variants of the frozen E3
# ------------------------------------------------------------------------------

base = "../e3.toml"

[[variant]]
name  = "E3.a"
about = "longer starving NMOS"
"starved.starve_n.l" = 2.0

[[variant]]
name = "E3.b"
"output.1.wp" = 2.8
