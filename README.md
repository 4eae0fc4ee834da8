# eftrack

eftrack is a small library of dense 8-track cells for IHP SG13G2 (multiplexers, tri-state drivers and their
helpers) and a set of KLayout decks that check what the kit's own DRC and LVS leave out: the row template,
pin access, tri-state structure and differential symmetry. Every cell is generated from source. Layout is drawn
with gdstk from our own device primitives, whose sizes come from the kit's rule table at run time.

## Set-up

```
make         # build every drawn cell and its views under build/
make test    # pytest, then signoff run on every configuration, then print signoff/pending
```

`make` creates a virtual environment in `.venv` with the Python packages of `pyproject.toml` on first use.
`make views` copies the built LEF over the committed one in `lef/` after a layout change.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with gdstk, klayout, networkx, numpy, PyYAML, pytest | generators, views and tests |
| `signoff` | sign-off of every cell and block (kit DRC and LVS, extraction, LEF, Liberty, arcs, goals) |
| KLayout, Magic 8.3 with Netgen, ngspice 45, OpenROAD and OpenSTA | run by `signoff` now, and by our decks, characterisation and block later |
| the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | rule values, layer numbers, device models, the kit's cells for comparison |

`signoff` is installed on the build machine and is the project's sign-off. Only `SIGNOFF PASS` on the last line
of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints at the end of every run. Every package that the specification names is served by the registries
here, so no substitute is used.

## Layout of the repository

| folder | holds |
|---|---|
| `eftrack/` | the Python package: `rules`, `template`, `layout/` (primitives, channel router, connectivity, cell assembly), `views/` (LEF), `build` |
| `cells/` | per cell its CDL schematic and placement YAML, and `library.yaml` with every cell of the library |
| `template/` | the row template and the key list that every template reader follows |
| `lef/` | committed LEF views, each a copy of its twin in `build/lef/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with `tests/cases/` for inputs we write and `tests/faults/` for planted test bugs |
| `doc/` | design notes and the design review table |

## Status

Release 0.1 is under way. eftrack_inv_1, eftrack_mux2_1, eftrack_ebufn_2, eftrack_tap_1 and eftrack_fill_1
are drawn, mux2_1 and ebufn_2 wired by the channel router, and pass the kit's DRC, abutment, LVS,
extraction, LEF and originality checks in `signoff run signoff/central.toml`. Their areas beside the kit's
are in `doc/cells.rst`, and the router is described in `doc/router.rst`. Everything else that the
specification asks for is listed in `signoff/pending`.
