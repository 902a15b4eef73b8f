# pember-peak

pember-peak sizes inductively peaked CML gain chains in IHP SG13G2 and writes every view of every
cell: the SPICE subcircuit, the layout drawn with klayout.db from the kit's own PCells, and the
benches that judge them. Its first product is `cml_la`, a three-stage differential CML limiting
amplifier at 1.2 V that sits behind a wireline CTLE. Today the tool builds the chain's gain stage
`cml_stage` (case A, no peaking) from the sizes in `specs/cml_la.toml`, and the stage is signed
off after extraction at the three corners of the specification.

## Commands

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | the main job: makes the virtual environment, builds the stage's schematic and layout, and runs `signoff run signoff/cml_la.toml` |
| `make check` | the tests: pytest, the build of every layout and netlist from source, a printout of `signoff/pending`, and `signoff run signoff/cml_la.toml` whole |

`make views` writes the committed SPICE views in `cells/` again after the sizes change. `make`
and `make check` build into `build/` instead, and signoff holds each committed view to the fresh
one.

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
| Python 3.11 with the `klayout` module | the layout generator |

Every package that the plan names is served from PyPI here: klayout.db draws the layouts, and
sympy and scipy come with the peaking and sizing parts.

## Files

| path | contents |
|---|---|
| `src/pember_peak/` | the package and its command `pember-peak` |
| `specs/cml_la.toml` | the sizes of the stage |
| `cells/` | generated SPICE subcircuits, one cell per file |
| `benches/` | ngspice decks in the form that `signoff` runs them, and their figure script |
| `signoff/` | `cml_la.toml`, the locked limits and `pending` |
| `tests/` | pytest, with `tests/cases/` for inputs the project wrote |
| `studies/` | characterisation studies whose tables the documents include (`python studies/stage_headroom.py`) |
| `doc/` | datasheet, design notes and the design review table |
