include = "tests/cases/conditions/absent.toml"

[vars]
liberty_tt = "build/lib/a_typ.lib"
liberty_ss = "build/lib/a_slow.lib"
