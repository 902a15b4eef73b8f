# pember-peak

pember-peak sizes inductively peaked CML gain chains in IHP SG13G2 and writes every view of every
cell: the SPICE subcircuit, the layout drawn with klayout.db from the kit's own PCells, and the
benches that judge them. Its first product is `cml_la`, a three-stage differential CML limiting
amplifier at 1.2 V that sits behind a wireline CTLE. Today the tool builds the chain's three gain
stages `cml_stage1` to `cml_stage3` with their shunt spirals (case B) and the spiral cell `spiral`
from `specs/cml_la.toml`, with the spiral's lumped model `models/inductor2.spice` and the benches
that judge each stage. Every cell passes DRC and LVS (the spirals through the kit's KLayout deck)
and is extracted on the project's own netlist, and each stage is benched after extraction at the
three corners of the specification, in a chain of the three stage cells.

## Commands

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | the main job: makes the virtual environment, builds every schematic, layout and own extracted netlist, and runs `signoff run signoff/cml_la.toml` |
| `make check` | the tests: pytest, the build of every layout and netlist from source, the spiral's geometry check, a printout of `signoff/pending`, and `signoff run signoff/cml_la.toml` whole |

`make views` writes the committed per-cell views again after the specification changes (the SPICE
views in `cells/`, the LEF abstracts in `lef/`, the Verilog-A models in `veriloga/`, the model
library in `models/` and the benches in `benches/`), and merges them with the layouts and the
datasheet rows into one file of each kind in `build/views/`. `make` and `make check` build into
`build/` instead, and signoff holds each committed view to the fresh one. `make spiral-check`
measures every spiral in `build/gds/spiral.gds` against stage 1's coil in the specification.
`make range-sweep` runs a covering set of the sizing's range through `signoff` drc and lvs, outside
CI. `make resistance-fit` reduces the stage's extracted wire resistance at every point of that set and
at each extraction style and fits it for the chain's model (about 30 s), into `data/wiring/`. `make case-order` runs the study of the peaking cases A to F on a five-stage chain of
the reference device (about a minute) and writes its table into `doc/case_order.inc`. `make offset-mc` holds stage 1's input-referred offset from the kit's mismatch
terms to a 40-sample Monte Carlo of local mismatch at tt (about 30 s) and writes its record into
`data/offset/` and its table into `doc/offset.inc`. `make datasheet COMMIT=...` writes each cell's datasheet rows into `doc/datasheet/` from the
folder that the last whole `signoff run signoff/cml_la.toml` left in `build/`, and names that run
and COMMIT, the commit whose tree made it. It refuses a run whose committed inputs or configuration
differ from that commit's.

`bash .ci/run` installs what is missing (make, patch and git from Debian, the Python packages into
`.venv`) and calls `make check`. It fails when signoff fails.

## Sign-off

The project needs the `signoff` command (1.6c or later) on PATH. It is the project's sign-off and
judges DRC, LVS, extraction, the specification's rows over corners and mismatch, the lock on the
specification, the rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
lists every row, cell and fault of the specification that is not built or met yet.

## Requirements

| tool | use |
|---|---|
| `$PDK_ROOT/ihp-sg13g2` | the process kit: models, PCells, DRC rule values |
| ngspice with the kit's OSDI models | benches and the tests' own simulations |
| Magic, netgen and KLayout | run by `signoff` for extraction, LVS and DRC |
| Python 3.11 with the `klayout` module | the layout generator and the LEF writer |
| OpenVAF (`openvaf` on PATH) | compiles the Verilog-A models in the build and for the tests' comparisons |

Every package that the plan names is served from PyPI here: klayout.db draws the layouts, scipy
solves the spiral's 2-D capacitance check, and sympy comes with the peaking part.

## Files

| path | contents |
|---|---|
| `src/pember_peak/` | the package and its command `pember-peak` |
| `specs/cml_la.toml` | the specification: supply, temperature, interface, targets, peaking choice, stage sizes and spiral |
| `cells/` | generated SPICE subcircuits, one cell per file |
| `lef/` | generated LEF abstracts, one cell per file |
| `veriloga/` | generated Verilog-A small-signal models, one cell per file |
| `data/smallsignal/` | each stage's small-signal figures at tt, from which its Verilog-A model is written |
| `data/offset/` | the samples and figures of the offset study |
| `models/` | the generated ngspice library of the spiral's 2-pi model |
| `benches/` | generated ngspice decks of each stage in the form that `signoff` runs them, and their figure script |
| `signoff/` | `cml_la.toml`, the locked limits and `pending` |
| `tests/` | pytest, with `tests/cases/` for inputs the project wrote |
| `studies/` | characterisation studies whose tables the documents include (`python studies/stage_headroom.py`, `make range-sweep`, `make offset-mc`) |
| `doc/` | datasheet (with the generated rows of each cell in `doc/datasheet/`), design notes, the views and the design review table |
