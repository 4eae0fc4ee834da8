# a [library] table without its cells
[library]
layout = "build/gds/{cell}.gds"
