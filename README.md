# eftrack

eftrack is a small library of dense 8-track cells for IHP SG13G2 (multiplexers, tri-state drivers and their
helpers) and a set of KLayout decks that check what the kit's own DRC and LVS leave out: the row template,
pin access, tri-state structure and differential symmetry. Every cell is generated from source. Layout is drawn
with gdstk from our own device primitives, whose sizes come from the kit's rule table at run time.

## Set-up

```
make         # build every drawn cell and its LEF under build/
make char    # signoff extract, then characterise at tt and ss and write Liberty and Verilog under build/
make test    # make char, pytest, then signoff run on every configuration, then print signoff/pending
```

`make` creates a virtual environment in `.venv` with the Python packages of `pyproject.toml` on first use.
`make views` copies the built LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and
`verilog/` after a change.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with gdstk, klayout, networkx, numpy, PyYAML, pytest | generators, views and tests |
| `signoff` | sign-off of every cell and block (kit DRC and LVS, extraction, LEF, Liberty, arcs, goals) |
| ngspice 45 | our characterisation, on the netlists that `signoff extract` writes |
| KLayout, Magic 8.3 with Netgen, OpenROAD and OpenSTA | run by `signoff` now, and by our decks and block later |
| the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | rule values, layer numbers, device models, the kit's cells for comparison |

`signoff` is installed on the build machine and is the project's sign-off. Only `SIGNOFF PASS` on the last line
of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints at the end of every run. Every package that the specification names is served by the registries
here, so no substitute is used.

## Layout of the repository

| folder | holds |
|---|---|
| `eftrack/` | the Python package: `rules`, `template`, `layout/` (primitives, channel router, connectivity, cell assembly), `characterize/` (ngspice runs), `views/` (LEF, Liberty, Verilog), `build` |
| `cells/` | per cell its CDL schematic and placement YAML, and `library.yaml` with every cell of the library |
| `template/` | the row template and the key list that every template reader follows |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, each a copy of its twin under `build/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with `tests/cases/` for inputs we write and `tests/faults/` for planted test bugs |
| `doc/` | design notes and the design review table |

## Status

Release 0.1 is under way. eftrack_inv_1, eftrack_mux2_1, eftrack_ebufn_2, eftrack_buf_2, eftrack_tiehi,
eftrack_tielo, eftrack_tap_1 and eftrack_fill_1 are drawn, all but the inverter, tap and fill wired by the
channel router, and pass the kit's DRC, abutment, LVS, extraction, LEF and originality checks in `signoff run
signoff/central.toml`. Their Liberty at tt and ss and their Verilog pass its logic, liberty and arcs checks.
Their areas beside the kit's are in `doc/cells.rst`, their delays in `doc/characterization.rst`, and the
router is described in `doc/router.rst`. Everything else that the specification asks for is listed in
`signoff/pending`.
