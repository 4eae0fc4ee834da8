# eftrack

eftrack is a small library of dense 8-track cells for IHP SG13G2 (multiplexers, tri-state drivers and their
helpers) and a set of KLayout decks that check what the kit's own DRC and LVS leave out: the row template,
pin access, tri-state structure and differential symmetry. Every cell is generated from source. Layout is drawn
with gdstk from our own device primitives, whose sizes come from the kit's rule table at run time.

## Set-up

```
make         # build every drawn cell and its LEF under build/
make char    # signoff extract, then characterise at tt and ss and write Liberty and Verilog under build/
make block   # make char, then place and route the bus-multiplexer blocks of release 0.1 and 0.2 in
             # build/block/busmux/ and build/block/busmux_0p2/
make block-kit  # the release 0.1 netlist on the kit's cells and platform in build/block/busmux_kit/
make block-figures  # the release 0.1 blocks' figures side by side and the release 0.2 block's, with power
                    # and IR drop at tt from OpenSTA
make density-sweep  # each block at each CORE_UTILIZATION from 40 to 80%, and the densest clean setting of
                    # each (not part of make test)
make decks   # our decks over every built cell under build/gds; any finding fails
make kit-study  # the kit's row template from its LEF and GDS, and the kit's cells through the template deck
make stack-study  # the three-state cells' output stack options beside the kit's cells at tt and ss, into
                  # build/reports/stack_study.md (not part of make test)
make placements  # every placement search of cells/search/ again into build/placements/, each compared with
                 # the committed placement it picked (not part of make test)
make searches-tried  # the searches of cells/search/tried/, forms that picked nothing (not part of make test)
make test    # make char, block, block-kit, decks and kit-study, pytest, signoff run on central.toml and
             # then eftrack.toml, then print signoff/pending
```

`make` creates a virtual environment in `.venv` with the Python packages of `pyproject.toml` on first use.
`make views` copies the built LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and
`verilog/` after a change, writes the blocks' netlists again into `block/busmux/` and `block/busmux_0p2/`,
and copies the kit's generated row template into `template/`. The kit study's report is refreshed by copying
`build/reports/kit_template.md` into `doc/reports/`. `make density-sweep` writes its report,
`doc/reports/density_sweep.md`, and the three make includes with the chosen settings,
`block/busmux/density.mk`, `block/busmux/kit_density.mk` and `block/busmux_0p2/density.mk`, in place. `SWEEP_WORKERS` (4) flow runs of `SWEEP_CORES` (2) cores each run
at a time, so give smaller counts on a shared machine.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with gdstk, klayout, networkx, numpy, PyYAML, pytest | generators, views and tests |
| `signoff` | sign-off of every cell and block (kit DRC and LVS, extraction, LEF, Liberty, arcs, goals) |
| ngspice 45 | our characterisation, on the netlists that `signoff extract` writes |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD, Yosys and KLayout | the bus-multiplexer block on our own platform |
| Icarus Verilog and Yosys | tests of the block's netlist |
| KLayout, Magic 8.3 with Netgen, OpenSTA | run by `signoff`; KLayout also runs our decks in batch |
| the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | rule values, layer numbers, device models, the kit's cells for comparison |

`signoff` is installed on the build machine and is the project's sign-off. Only `SIGNOFF PASS` on the last line
of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints at the end of every run. Every package that the specification names is served by the registries
here, so no substitute is used.

## Layout of the repository

| folder | holds |
|---|---|
| `eftrack/` | the Python package: `rules`, `template`, `kit_template`, `layout/` (primitives, channel router, connectivity, cell assembly), `characterize/` (ngspice runs), `views/` (LEF, Liberty and Verilog writers, strict LEF and Liberty readers), `decks/` (deck runner and the kit study), `block/` (the block's netlist generator, density sweep and figures), `build` |
| `decks/` | KLayout decks: `template.drc` |
| `cells/` | per cell its CDL schematic and placement YAML, `library.yaml` with every cell of the library, in `search/` the placement searches that picked a committed placement and in `search/tried/` those that picked none, and in `options/` the study options, which are no library cells |
| `template/` | our row template, the kit's (generated from its LEF and GDS) and the key list that every template reader follows |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, each a copy of its twin under `build/` |
| `block/` | our ORFS platform in `platform/`, and the bus-multiplexer blocks of release 0.1 in `busmux/` and of release 0.2 in `busmux_0p2/`, each with its generated netlist |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with `tests/cases/` for inputs we write, `tests/faults/` for planted test bugs, `tests/past_limit.py` for cells drawn past a template limit, and `tests/router_bench.py` and `tests/dogleg_study.py`, the router's benchmark and dogleg site study (run by hand, not in CI) |
| `doc/` | design notes, the design review table and study reports in `doc/reports/` |

## Status

`signoff run signoff/central.toml`, the cells of release 0.1 and their block, passes every check but one
and ends SIGNOFF OPEN. The locked limits take each corner's Liberty file from a configuration's `[vars]`,
and both configurations still name the whole library's, which holds the release 0.2 cells too. signoff
wants every cell of that file in the release 0.1 list, which its block cannot take, and a Liberty of the
release 0.1 cells alone is not generated yet. That row of `signoff/pending` says so, and
`signoff run signoff/eftrack.toml` checks those cells' Liberty.
`signoff run signoff/eftrack.toml`, the whole library with the release 0.2 block, ends SIGNOFF OPEN, open
only on the area goal of mux4_1, which is not drawn yet.
eftrack_inv_1, eftrack_mux2_1, eftrack_ebufn_2, eftrack_buf_2, eftrack_buf_1, eftrack_tiehi, eftrack_tielo,
eftrack_mux2_2, eftrack_mux2i_1, eftrack_einvn_1, eftrack_einvn_2, eftrack_tap_1 and eftrack_fill_1 are
drawn, all but the inverter, tap and
fill wired by the channel router. They pass the kit's DRC, abutment, LVS, extraction, LEF and originality
checks, and their Liberty at tt and ss and their Verilog pass the logic, liberty and arcs checks. Both
bus-multiplexer blocks pass the routed check, with buf_1 placed by the flow for input buffering and repair.
CI also builds the release 0.1 netlist on the kit's cells and platform and prints the blocks' figures. The
cells' areas beside the kit's and the output stack study of the tri-state cells are in `doc/cells.rst`, their
delays in `doc/characterization.rst` and the blocks in `doc/block.rst`. The router is described in
`doc/router.rst`.
The template deck (`decks/template.drc`, described in `doc/template.rst`) is clean on every eftrack cell,
and thirteen of its cases are faults that `signoff run signoff/central.toml` must see caught: ten cells one
grid step past a limit, and one each of Metal1 past a rail, a hole in NWell and a label without its pin. The kit's
library through the same deck is reported in `doc/reports/kit_template.md`. The datasheets, the area aims of
mux2_1 and mux2_2, the tri-state cells' delay and energy aims, the tie cells' wrong-state cases at tt,
the block's density aims against the kit's block and everything else of releases 0.2 and 0.3 are listed
in `signoff/pending`.
