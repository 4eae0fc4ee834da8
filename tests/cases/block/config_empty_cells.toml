# a [library] table with no cells in its list
[library]
cells = []
