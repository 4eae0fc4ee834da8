include = "tests/cases/conditions/limits.toml"

[vars]
liberty = "build/lib/not_this.lib"
liberty_tt = "build/lib/a_typ.lib"
liberty_ss = "build/lib/a_slow.lib"
