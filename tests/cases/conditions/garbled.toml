include = "tests/cases/conditions/limits.toml
[vars
liberty_tt = build/lib/a_typ.lib
