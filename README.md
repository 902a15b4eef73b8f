# pember-peak

pember-peak sizes inductively peaked CML gain chains in IHP SG13G2 and writes every view of every
cell: the SPICE subcircuit, the layout drawn with klayout.db from the kit's own PCells, and the
benches that judge them. Its first product is `cml_la`, a three-stage differential CML limiting
amplifier at 1.2 V that sits behind a wireline CTLE. Today the tool builds the chain's three gain
stages `cml_stage1` to `cml_stage3` with their shunt spirals (case B) and the spiral cell `spiral`
from `specs/cml_la.toml` and its sizes file `specs/cml_la.sizes.toml`, which the seeded sizing
writes from gm/ID tables and a small-signal model of the whole chain, with the spiral's lumped
model `models/inductor2.spice` and the benches that judge each stage. Every cell passes DRC and LVS
(the spirals through the kit's KLayout deck) and is extracted on the project's own netlist, and
each stage is benched after extraction at the three corners of the specification, in a chain of the
three stage cells.

## Commands

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | the main job: makes the virtual environment, builds every schematic, layout and own extracted netlist, and runs `signoff run signoff/cml_la.toml` |
| `make check` | the tests: pytest, the build of every layout and netlist from source, the spiral's geometry check, a printout of `signoff/pending`, and `signoff run signoff/cml_la.toml` whole |

The specification `specs/cml_la.toml` names the sizes file `specs/cml_la.sizes.toml`, which holds
the peaking choice and each stage's sizes, coil and l_s, and from which every cell is drawn. The
file is where the sizing puts its result. The committed one was written from the stage tables that
the specification carried before, by
`python -m pember_peak.inputs.sizes_file write specs/cml_la.toml specs/cml_la.sizes.toml`.
`make build` and `make views` depend on it, and a missing or unreadable sizes file stops them with
the file's name, and the field's where one is at fault.

`make views` writes the committed per-cell views again after the specification or its sizes file
changes (the SPICE views in `cells/`, the LEF abstracts in `lef/`, the Verilog-A models in
`veriloga/`, the model library in `models/` and the benches in `benches/`), and merges them with the
layouts and the datasheet rows into one file of each kind in `build/views/`. `make` and `make check`
build into `build/` instead, and signoff holds each committed view to the fresh one.
`make spiral-check` measures every spiral in `build/gds/spiral.gds` against stage 1's coil in the
sizes file. `make tables` builds the gm/ID tables of sg13_lv_nmos at the seven corners that the
sizing uses into `build/gmid/` (about a minute on three jobs, 100 MB, not committed; `GMID_JOBS`
sets the jobs). `make test` and `make build` build them first.

The studies run outside CI and write the tables that the documents include:

| command | what it does |
|---|---|
| `make range-sweep` | a covering set of the sizing's range through `signoff` drc and lvs |
| `make wiring-fit` | the covering set's extracted wiring capacitance at the three styles, fitted for the chain's model (about 25 s), into `data/wiring/` |
| `make resistance-fit` | the covering set's extracted wire resistance, reduced and fitted for the chain's model (about 30 s), into `data/wiring/` |
| `make stage-points` | extracted and schematic figures of three-stage chains at four points of the range at every corner (minutes), into `data/stage_points/` |
| `make model-check` | the chain model's stage figures against the stage points, into `doc/model_check.inc` (seconds) |
| `make case-order` | the peaking cases A to F on a five-stage chain of the reference device (about a minute), into `doc/case_order.inc` |
| `make offset-mc` | stage 1's offset from the kit's mismatch terms against a 40-sample Monte Carlo at tt (about 30 s), into `data/offset/` and `doc/offset.inc` |

`python studies/model_benchmark.py` prints the chain model's time per evaluation.

The sizing writes `specs/cml_la.sizes.toml`, from which every view of the stages is generated, and its
record in `data/sizing/`:

    .venv/bin/python -m pember_peak.sizing.search specs/cml_la.toml --seed 1 --population 5 \
        --generations 60 --jobs 7 --sizes specs/cml_la.sizes.toml --record data/sizing/attempt1.json \
        --verify build/sizing

It runs outside CI (about half an hour on seven cores). `python studies/sizing_benchmark.py` prints its
evaluations, ngspice runs and time beside the planning searches'.
`make datasheet COMMIT=...` writes each cell's datasheet rows into `doc/datasheet/` from the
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
| `specs/cml_la.toml` | the specification: supply, temperature, interface, targets and the name of its sizes file |
| `specs/cml_la.sizes.toml` | the generated sizes file: peaking choice, and each stage's sizes, l_s and spiral |
| `cells/` | generated SPICE subcircuits, one cell per file |
| `lef/` | generated LEF abstracts, one cell per file |
| `veriloga/` | generated Verilog-A small-signal models, one cell per file |
| `data/smallsignal/` | each stage's small-signal figures at tt, from which its Verilog-A model is written |
| `data/offset/` | the samples and figures of the offset study |
| `data/wiring/` | the covering set's extracted wiring and wire resistance, and their fits |
| `data/sizing/` | the sizing's records: its point, its figures on the model and in ngspice, and its cost |
| `data/stage_points/` | the stage points' specifications and their extracted and schematic figures |
| `models/` | the generated ngspice library of the spiral's 2-pi model |
| `benches/` | generated ngspice decks of each stage in the form that `signoff` runs them, and their figure script |
| `signoff/` | `cml_la.toml`, the locked limits and `pending` |
| `tests/` | pytest, with `tests/cases/` for inputs the project wrote |
| `studies/` | characterisation studies whose tables the documents include (`python studies/stage_headroom.py` and the make targets above) |
| `doc/` | datasheet (with the generated rows of each cell in `doc/datasheet/`), design notes, the views and the design review table |
