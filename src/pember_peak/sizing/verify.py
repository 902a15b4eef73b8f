import argparse
import dataclasses
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..cells.stage import check_peaking
from ..inputs import spec
from ..inputs.kit import InputError
from ..inputs.sizes import fmt, Stage
from ..model import chain, op
from ..simulation import decks, figures, ngspice, stage_points
from ..simulation.ngspice import SimulationError
from ..spirals import geometry as spiral
from ..spirals import model as spiral_model
from ..tables import gmid

GENERATOR = "pember_peak.sizing.verify"
SOURCE = "the candidate chain"
SPEC = Path("specs/cml_la.toml")
LIBRARY = spiral_model.LIBRARY
BUDGET = 200
MAX_JOBS = 3

# every corner takes one ac run of the whole chain and one op run of every stage
KINDS = ("ac", "op")
BENCHES = {"ac": "chain_ac", "op": "chain_op"}
CHAIN_FILES = {figures.AC_FILE: "chain_ac_response.txt", figures.SHORTED_FILE: "chain_ac_shorted.txt"}

AC_FIGURES = ("gain_db", "bw_ghz", "ripple_db", "oob_peak_db", "bw_ratio", "bw_shorted_ghz", "gd_var_ps", "cin_ff",
              "gin_min_ms")
OP_FIGURES = (*stage_points.OP_FIGURES, "current_ma")
CTLE_FIGURES = tuple(f"{name}_ctle_{end}" for end, _ in decks.CTLE_LEVELS
                     for name in ("tail_vds", "tail_margin", "idd_ma"))
RECORD_FIGURES = ("gain_db", "bw_ghz", "ripple_db", "oob_peak_db", "bw_ratio", "cin_ff", "tail_vds", "tail_margin",
                  "current_ma", "idd_ma")
CHAIN = "chain"

# each side of a stage: its input pin, the output pin of the fingers it drives, its coil's name and the other side
SIDES = (("a", "inp", "outn", "XLSA", "b"), ("b", "inn", "outp", "XLSB", "a"))


class BudgetError(InputError):
    """A verification that would start more ngspice runs than its budget has left."""


class Budget:
    """The ngspice runs that the verifications of one sizing may start, counted as they are taken."""

    def __init__(self, limit: int = BUDGET):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 0:
            raise InputError(f"budget: {limit!r} is not a whole number of ngspice runs")
        self.limit = limit
        self.spent = 0

    @property
    def left(self) -> int:
        return self.limit - self.spent

    def check(self, count: int, what: str) -> None:
        if count > self.left:
            raise BudgetError(f"budget: {what} needs {count} ngspice runs, and the budget of {self.limit} has "
                              f"{self.left} left")

    def take(self, count: int, what: str) -> None:
        self.check(count, what)
        self.spent += count


# netlist writer

@lru_cache(maxsize=None)
def diffusion() -> gmid.Diffusion:
    return gmid.read_diffusion()


def number(value: float) -> str:
    return f"{value:.8g}"


def ohms(value: float, name: str, stage: Stage) -> str:
    """A fitted wire resistance; one that the fit gives as none is written as the model writes it."""
    if not value >= 0:
        raise InputError(f"{stage.where}: the resistance fit gives {name} = {value:g} ohm")
    return number(value if value > 0 else chain.SHORT_OHM)


def farads(value: float, name: str, stage: Stage) -> float:
    if not value >= 0:
        raise InputError(f"{stage.where}: the wiring fit gives {name} = {value:g} F")
    return value


def fingers(prefix: str, count: int, nodes: str, finger_um: float, length_um: float) -> list:
    """count single fingers, each drawn as the own extraction writes one finger of a two-finger unit."""
    drawn = diffusion()
    return [f"{prefix}{index} {nodes} {gmid.DEVICE} l={fmt(length_um)} {drawn.instance(finger_um)}"
            for index in range(1, count + 1)]


def coil_scale(where: op.Conditions) -> float:
    """The coil's capacitances at the corner's extraction style, by TopMetal2's area capacitance, as the model
    scales them."""
    style = op.technology().extraction
    return getattr(style, where.cap).metal("TopMetal2").area_af_um2 / style.typical.metal("TopMetal2").area_af_um2


def coil_lines(stage: Stage, where: op.Conditions, side: str, name: str, lead: str, supply: str) -> list:
    """The shunt coil as the library's inductor2, its L and R from the library's own expressions at the corner's
    metal style, and its capacitances written beside it at the corner's extraction style."""
    coil = stage.coil
    top, under, cut = op.coefficients().corner(where.res)
    elements = spiral_model.elements(coil, op.coefficients(), where.res)
    scale = coil_scale(where)
    geometry = spiral.parameter_text(spiral.instance_parameters(coil))
    lines = [f"{name} {supply} {lead} vss {spiral_model.SUBCKT} {geometry} rsh_tm2={top:g} rsh_tm1={under:g} "
             f"rcut_tv2={cut:g} caps_inside=0"]
    if elements.across > 0:
        lines.append(f"cacross_{side} {supply} {lead} {number(elements.across * scale)}")
    for end, node in (("lead", lead), ("supply", supply)):
        substrate = f"sub_{end}_{side}"
        lines += [f"csub_{end}_{side} {node} {substrate} {number(elements.to_substrate / 2 * scale)}",
                  f"rsub_{end}_{side} {substrate} vss {number(elements.substrate)}",
                  f"csi_{end}_{side} {substrate} vss {number(elements.silicon)}"]
    return lines


def stage_subckt(stage: Stage, where: op.Conditions) -> list:
    """One stage with the ports of the generated stage cells, its devices in the own extraction's form and the
    fitted wiring placed where the model's half circuit places it.

    The netlist and the half circuit differ in a few ways. The across capacitors join the two sides, where the half
    circuit puts twice their value to ground, which is the same in differential mode. The tail's fingers sit at the
    middle of r_source, the node that is ground in differential mode and on which the stripes end, so the pair's
    sources lie half the tail current times r_source / 2 above the tail node, which the model's operating point
    leaves out. The coil's substrate branch is written at its supply end as well as at its lead, where the half
    circuit holds the lead's alone. The coil's capacitances stay when the spirals are shorted, as in the own
    extraction, where the model's shorted response drops them. The stage generator's dummy fingers are left out,
    because every terminal of theirs is on vss.
    """
    check_peaking(stage.peaking, stage.coil)
    drawn = stage.sizes
    coil = stage.coil if stage.peaking.case != "A" else None
    laid = chain.wiring().stage(drawn, coil, where.cap)
    wires = op.wire(stage, where)
    caps = {name: farads(getattr(laid, name), name, stage) for name in
            ("in_ground", "out_ground", "in_stripe", "out_stripe", "in_across", "out_across", "miller", "cross")}

    lines = [f".subckt {stage.cell} {' '.join(('inp', 'inn', 'outp', 'outn', 'vtail', 'vdd', 'vss'))}"]
    for side, gate_pin, out_pin, coil_name, other in SIDES:
        gate, source, drain = f"gate_{side}", f"source_{side}", f"drain_{side}"
        inner, head, top = f"inner_{side}", f"head_{side}", f"top_{side}"
        lines += [
            "",
            f"* side {side}: {gate_pin} drives the fingers whose drains are {out_pin}",
            f"rgate_{side} {gate_pin} {gate} {ohms(wires.r_gate, 'r_gate', stage)}",
            f"rsource_{side} {source} tail {ohms(wires.r_source / 2, 'r_source', stage)}",
            *fingers(f"xm{side}", drawn.pair_fingers, f"{drain} {gate} {source} vss", drawn.pair_finger_w,
                     drawn.pair_l),
            f"rdrain_{side} {drain} {inner} {ohms(wires.r_drain, 'r_drain', stage)}",
            f"rload_{side} {inner} {head} {ohms(wires.r_load, 'r_load', stage)}",
            f"rout_{side} {inner} {out_pin} {ohms(wires.r_out, 'r_out', stage)}",
            f"xr{side} {top} {head} vss rppd w={fmt(drawn.load_w)} l={fmt(drawn.load_l)} postsim=1",
        ]
        if coil is None:
            lines.append(f"rvdd_{side} vdd {top} {ohms(wires.r_vdd, 'r_vdd', stage)}")
        else:
            lead, supply = f"lead_{side}", f"supply_{side}"
            lines += [f"rtop_{side} {top} {lead} {ohms(wires.r_top, 'r_top', stage)}",
                      *coil_lines(stage, where, side, coil_name, lead, supply),
                      f"rvdd_{side} vdd {supply} {ohms(wires.r_vdd, 'r_vdd', stage)}"]

        # wiring
        placed = [(f"cin_ground_{side}", gate_pin, "vss", caps["in_ground"]),
                  (f"cout_ground_{side}", inner, "vss", caps["out_ground"]),
                  (f"cin_stripe_{side}", gate, "tail", caps["in_stripe"]),
                  (f"cout_stripe_{side}", drain, "tail", caps["out_stripe"]),
                  (f"cmiller_{side}", gate, drain, caps["miller"]),
                  (f"ccross_{side}", gate, f"drain_{other}", caps["cross"])]
        lines += [f"{name} {first} {second} {number(value)}" for name, first, second, value in placed if value > 0]

    lines += ["", "* across the sides"]
    for name, first, second, value in (("cin_across", "inp", "inn", caps["in_across"]),
                                       ("cout_across", "inner_a", "inner_b", caps["out_across"])):
        if value > 0:
            lines.append(f"{name} {first} {second} {number(value)}")

    lines += ["", "* tail: its fingers' sources above vss by the ground net's wire",
              *fingers("xmt", drawn.tail_fingers, "tail vtail sink vss", drawn.tail_finger_w, drawn.tail_l),
              f"rvss sink vss {ohms(wires.r_vss, 'r_vss', stage)}",
              f".ends {stage.cell}"]
    return lines


def check_stages(stages) -> tuple:
    stages = tuple(stages)
    if len(stages) != spec.STAGES:
        raise InputError(f"stages: {len(stages)} given, but the chain has {spec.STAGES} stages in signal order")
    for position, stage in enumerate(stages, start=1):
        if not isinstance(stage, Stage):
            raise InputError(f"stages: stage {position} is {type(stage).__name__}, not a Stage")
        if stage.position != position:
            raise InputError(f"stages: stage {position} carries position {stage.position}")
    return stages


def chain_netlist(stages, where: op.Conditions) -> str:
    """The three stage cells of a candidate at one corner, to be run with the library of the spiral model."""
    stages = check_stages(stages)
    lines = [f"* generated by {GENERATOR} at corner {where.name}: the stage cells with single-finger devices, "
             f"rppd loads with postsim=1, {spiral_model.SUBCKT} coils and the fitted wiring (capacitance at the "
             f"{where.cap} style, resistance at the {op.WIRE_STYLE} style)"]
    for stage in stages:
        lines += ["", *stage_subckt(stage, where)]
    return "\n".join(lines) + "\n"


# benches

def chain_spec(stages, specification: Path = SPEC) -> spec.Spec:
    """The specification with the candidate's stages, from which the benches are written."""
    return dataclasses.replace(spec.load(specification), stages=check_stages(stages))


def once(text: str, old: str, new: str, what: str) -> str:
    if text.count(old) != 1:
        raise InputError(f"the generated {what} holds {old.splitlines()[0]!r} {text.count(old)} times, not once")
    return text.replace(old, new)


def title(name: str, what: str, text: str) -> str:
    """The generated bench under its own title line."""
    return f"* {name}: {what}; generated by {GENERATOR} from stage 1's bench\n" + text.partition("\n")[2]


def stage_file(position: int, file_name: str) -> str:
    return file_name if position == 1 else f"stage{position}_{file_name}"


def ac_bench(chosen: spec.Spec) -> str:
    """Stage 1's ac bench, with every other stage's response and the chain's written after each sweep."""
    first, last = chosen.stages[0], chosen.stages[-1]
    text = decks.ac_deck(chosen, first, SOURCE)
    text = title(BENCHES["ac"], "differential ac responses of every stage and of the chain", text)
    for file_name in (figures.AC_FILE, figures.SHORTED_FILE):
        sweep = "\n".join(decks.ac_sweep(first.position, file_name))
        extra = []
        for one in chosen.stages[1:]:
            # the sweep of stage 1 is run once, so each further stage takes only its vectors and file
            extra += decks.ac_sweep(one.position, stage_file(one.position, file_name))[1:]
        extra += [f"let gain = (v(out{last.position}p)-v(out{last.position}n))/(v(in{first.position}p)"
                  f"-v(in{first.position}n))",
                  decks.ac_sweep(first.position, file_name)[2],
                  f"wrdata {CHAIN_FILES[file_name]} gain yin"]
        text = once(text, sweep + "\n", sweep + "\n" + "\n".join(extra) + "\n", "ac bench")
    return text


def op_bench(chosen: spec.Spec) -> str:
    """Stage 1's op bench, with every other stage's probe, tail figures and supply current beside stage 1's."""
    first = chosen.stages[0]
    half = chosen.interface.full_scale / 2
    text = decks.op_deck(chosen, first, SOURCE)
    text = title(BENCHES["op"], "operating point of every stage in the chain", text)

    probes, readings, currents = [], [], []
    for one in chosen.stages[1:]:
        k = one.position
        own = decks.op_deck(chosen, one, SOURCE).splitlines()
        for start in (f"eprobe{k} ", f"xprobe{k} "):
            found = [line for line in own if line.startswith(start)]
            if len(found) != 1:
                raise InputError(f"the generated op bench of {one.cell} holds {len(found)} lines {start.strip()}")
            probes += found
        readings += [f"let current_ma_{k} = -i(vdd{k})*1000",
                     f"let in_cm_{k} = (v(in{k}p)+v(in{k}n))/2",
                     f"let out_cm_{k} = (v(out{k}p)+v(out{k}n))/2",
                     *decks.tail_figures(k, f"_{k}"),
                     f"print current_ma_{k} in_cm_{k} out_cm_{k} tail_vds_{k} tail_margin_{k}"]
        currents += decks.supply_current(k, half, "vcm", f"_{k}")

    probe = next(line for line in text.splitlines() if line.startswith(f"xprobe{first.position} "))
    text = once(text, probe + "\n", "\n".join([probe, *probes]) + "\n", "op bench")
    # each stage's current at balance, which the model's operating point gives
    printed = "print in_cm out_cm tail_vds tail_margin\n"
    readings = [f"let current_ma = -i(vdd{first.position})*1000", "print current_ma", *readings]
    text = once(text, printed, printed + "\n".join(readings) + "\n", "op bench")
    current = "\n".join(decks.supply_current(first.position, half, "vcm")) + "\n"
    return once(text, current, current + "\n".join(currents) + "\n", "op bench")


def op_names(stages) -> list:
    names = list(OP_FIGURES)
    for one in stages[1:]:
        names += [f"{name}_{one.position}" for name in OP_FIGURES]
    return names


# verification

@dataclass
class Verification:
    """The candidate's figures in ngspice by corner: each stage's, by (corner, position), and the chain's."""

    corners: tuple
    stages: dict
    chain: dict
    runs: int
    seconds: float
    run_seconds: dict = field(default_factory=dict)
    folder: Path | None = None


def resolve_corners(corners, limits: Path) -> dict:
    if isinstance(corners, str):
        corners = [corners]
    corners = list(corners)
    if not corners:
        raise InputError("corners: none given")
    locked = ngspice.load_corners(limits)
    found = {}
    for name in corners:
        if name not in locked:
            raise InputError(f"corner {name!r}: {limits} has only {', '.join(locked)}")
        if name in found:
            raise InputError(f"corner {name!r}: given twice")
        found[name] = locked[name]
    return found


def run_once(job: tuple) -> tuple:
    name, deck, folder, expect = job
    start = time.monotonic()
    run = ngspice.run(deck, expect=expect, folder=folder)
    return name, run, time.monotonic() - start


def stage_figures(run: ngspice.Run, stages) -> tuple:
    """Each stage's ac figures and the chain's from the files of one ac run."""
    def peaked(response: str, shorted: str) -> dict:
        found = figures.peaked_figures(figures.read_response(run.folder / response),
                                       figures.read_response(run.folder / shorted))
        return {name: found[name] for name in AC_FIGURES}

    each = {one.position: peaked(stage_file(one.position, figures.AC_FILE),
                                 stage_file(one.position, figures.SHORTED_FILE)) for one in stages}
    return each, peaked(CHAIN_FILES[figures.AC_FILE], CHAIN_FILES[figures.SHORTED_FILE])


def op_figures(run: ngspice.Run, stages) -> dict:
    found = {}
    for one in stages:
        suffix = "" if one.position == 1 else f"_{one.position}"
        found[one.position] = {name: run.values[f"{name}{suffix}"] for name in OP_FIGURES}
    found[1].update({name: run.values[name] for name in CTLE_FIGURES})
    return found


def verify(stages, corners, folder, jobs: int = MAX_JOBS, budget: int | Budget = BUDGET, *,
           tables: Path = op.TABLES, specification: Path = SPEC, limits: Path = op.LIMITS) -> Verification:
    """Run the candidate's chain at transistor level at each corner, two ngspice runs a corner, at most jobs at once.

    Every input is checked and every netlist and bench written into folder before any run. budget is a count of
    runs, or a Budget shared by the verifications of one sizing. The model's gm/ID tables in tables must exist at
    every corner, so that the model's figures can be laid beside these.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise InputError(f"jobs: {jobs!r}; from 1 to {MAX_JOBS} ngspice runs may go at once")
    budget = budget if isinstance(budget, Budget) else Budget(budget)
    stages = check_stages(stages)
    chosen_corners = resolve_corners(corners, Path(limits))
    what = f"the verification at {', '.join(chosen_corners)}"
    budget.check(len(KINDS) * len(chosen_corners), what)
    conditions = {name: op.conditions(corner) for name, corner in chosen_corners.items()}
    for where in conditions.values():
        gmid.for_corner(where.process, where.temp, Path(tables))
    if not Path(LIBRARY).is_file():
        raise InputError(f"{LIBRARY}: the spiral model's library is missing; run make views")
    chosen = chain_spec(stages, Path(specification))

    # netlists and benches
    folder = Path(folder)
    runs = folder / "runs"
    planned = {(name, kind): runs / f"{name}_{kind}" for name in conditions for kind in KINDS}
    taken = [path for path in planned.values() if path.exists()]
    if taken:
        raise InputError(f"{taken[0]}: a run folder of an earlier verification; give a new folder")
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    benches = {"ac": ac_bench(chosen), "op": op_bench(chosen)}
    bench_paths = {}
    for kind, text in benches.items():
        bench_paths[kind] = folder / "benches" / f"{BENCHES[kind]}.sp"
        bench_paths[kind].write_text(text)
    expected = {"ac": (), "op": [*op_names(stages), *CTLE_FIGURES]}
    jobs_list = []
    for name, where in conditions.items():
        cells = folder / "cells" / f"{name}.spice"
        cells.write_text(chain_netlist(stages, where))
        for kind in KINDS:
            deck = ngspice.bench_deck(bench_paths[kind], chosen_corners[name], [cells, LIBRARY])
            jobs_list.append(((name, kind), deck, planned[name, kind], expected[kind]))

    budget.take(len(jobs_list), what)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_once, job) for job in jobs_list]
        try:
            finished = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    seconds = time.monotonic() - start

    found_stages, found_chain, run_seconds = {}, {}, {}
    for (name, kind), run, spent in finished:
        run_seconds[f"{name}_{kind}"] = spent
        if kind == "ac":
            each, whole = stage_figures(run, stages)
            found_chain[name] = whole
            for position, values in each.items():
                found_stages.setdefault((name, position), {}).update(values)
        else:
            for position, values in op_figures(run, stages).items():
                found_stages.setdefault((name, position), {}).update(values)
    return Verification(tuple(conditions), found_stages, found_chain, len(jobs_list), seconds, run_seconds, folder)


# side by side

def model_figures(evaluation: chain.Evaluation, position: int) -> dict:
    point = evaluation.points[position - 1]
    found = dict(evaluation.stages[position - 1])
    # the model solves the chain at balance alone, so it has no supply current with the input fully switched
    found.update(tail_vds=point.tail, tail_margin=point.margin, current_ma=point.current * 1e3, idd_ma=math.nan,
                 in_cm=point.vin, out_cm=point.vout)
    return found


def by_corner(evaluations) -> dict:
    found = {}
    for evaluation in (evaluations.values() if isinstance(evaluations, dict) else evaluations):
        if evaluation.where in found:
            raise InputError(f"evaluations: corner {evaluation.where} is given twice")
        # the benches drive stage 1 at the chain's own output level, so the model must too
        if not math.isclose(evaluation.points[-1].vout, evaluation.level, abs_tol=1e-4):
            raise InputError(f"evaluations: the model at {evaluation.where} drives stage 1 at "
                             f"{evaluation.level:.4f} V, not at the chain's own level "
                             f"{evaluation.points[-1].vout:.4f} V")
        found[evaluation.where] = evaluation
    return found


def side_by_side(verification: Verification, evaluations, names=RECORD_FIGURES) -> list:
    """Rows by corner and stage (then the chain), each figure from ngspice beside the model's."""
    models = by_corner(evaluations)
    missing = [name for name in verification.corners if name not in models]
    if missing:
        raise InputError(f"evaluations: no model evaluation at {', '.join(missing)}")
    rows = []
    for name in verification.corners:
        evaluation = models[name]
        for position in range(1, spec.STAGES + 1):
            model = model_figures(evaluation, position)
            measured = verification.stages[name, position]
            row = {"corner": name, "stage": str(position)}
            for figure in names:
                row[f"{figure}_ngspice"] = measured[figure]
                row[f"{figure}_model"] = model[figure]
            rows.append(row)
        # the chain's input is stage 1's, whose capacitance the model gives with stage 1's figures
        row = {"corner": name, "stage": CHAIN}
        model = dict(evaluation.chain, cin_ff=evaluation.stages[0]["cin_ff"])
        for figure in names:
            row[f"{figure}_ngspice"] = verification.chain[name].get(figure, math.nan)
            row[f"{figure}_model"] = model.get(figure, math.nan)
        rows.append(row)
    return rows


def record_text(rows: list, first_line: str) -> str:
    """The rows as CSV under a line naming what made them."""
    if not rows:
        raise InputError("no rows to record")
    columns = list(rows[0])
    lines = [f"# {first_line}", ",".join(columns)]
    for row in rows:
        lines.append(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in
                              (row[column] for column in columns)))
    return "\n".join(lines) + "\n"


# command

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="a chain's stages at transistor level in ngspice beside the model")
    parser.add_argument("spec", type=Path, help="the specification whose stages the verification runs")
    parser.add_argument("folder", type=Path, help="a new folder for the netlists, benches and runs")
    parser.add_argument("--corner", action="append", help="a locked corner, by default every one")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--budget", type=int, default=BUDGET)
    parser.add_argument("--tables", type=Path, default=op.TABLES)
    parser.add_argument("--point", choices=stage_points.POINTS,
                        help="lay the stage point's extracted figures beside, from "
                             f"{stage_points.EXTRACTED}")
    parser.add_argument("--record", type=Path, help="write the rows beside the model's here as CSV")
    args = parser.parse_args(argv)

    try:
        stages = spec.load(args.spec).stages
        corners = args.corner or list(ngspice.load_corners(op.LIMITS))
        extracted = stage_points.read(stage_points.EXTRACTED) if args.point else {}
        verification = verify(stages, corners, args.folder, args.jobs, args.budget, tables=args.tables)
        start = time.monotonic()
        evaluations = [chain.evaluate(stages, where) for name, where in op.locked_conditions().items()
                       if name in verification.corners]
        model_seconds = time.monotonic() - start
        rows = side_by_side(verification, evaluations)
    except (InputError, SimulationError, figures.FigureError) as exc:
        print(f"verify: {exc}", file=sys.stderr)
        return 2

    header = f"{'corner':6} {'stage':5} {'figure':12} {'ngspice':>10} {'model':>10}"
    print(header + (f" {'extracted':>10}" if args.point else ""))
    for row in rows:
        for figure in RECORD_FIGURES:
            text = f"{row['corner']:6} {row['stage']:5} {figure:12} {row[f'{figure}_ngspice']:10.4g} " \
                   f"{row[f'{figure}_model']:10.4g}"
            if args.point and row["stage"] != CHAIN:
                text += f" {extracted[args.point, int(row['stage']), row['corner']].get(figure, math.nan):10.4g}"
            print(text)
    print(f"{verification.runs} ngspice runs in {verification.seconds:.1f} s of wall time on {args.jobs} jobs "
          f"({', '.join(f'{name} {spent:.1f} s' for name, spent in verification.run_seconds.items())}); "
          f"the model in {model_seconds:.1f} s")
    if args.record:
        args.record.write_text(record_text(rows, f"generated by {GENERATOR} (python -m {GENERATOR} "
                                                 f"{' '.join(sys.argv[1:] if argv is None else argv)})"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
