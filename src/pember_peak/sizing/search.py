import argparse
import json
import math
import multiprocessing
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from ..inputs import spec
from ..inputs.kit import InputError
from ..inputs.sizes_file import PeakingChoice, write_sizes
from ..model import chain, op
from . import judge, space, verify

GENERATOR = "pember_peak.sizing.search"
SEED = 1
POPULATION = 4
GENERATIONS = 30
CANDIDATES = 3
CASE_CHOICES = ("B", "C")


@dataclass
class Result:
    """The search's best chain, its judgement on the model's full sweep, and what the search cost."""

    candidate: space.Candidate
    judgement: judge.Judgement
    evaluations: int
    feasible: int
    seconds: float
    finalists: list


def energy(vector) -> float:
    """The optimiser's value of one vector; a chain that cannot be drawn or solved ranks last."""
    try:
        candidate = space.decode(vector)
    except InputError:
        return judge.REFUSED
    found = judge.judge(candidate.stages)
    return found.energy(judge.secondary(found))


def start_worker() -> None:
    # each worker reads the tables and fits once, and then keeps them
    for where in judge.corners().values():
        op.gmid.for_corner(where.process, where.temp)


def check_case(case: str) -> None:
    if case not in CASE_CHOICES:
        raise InputError(f"case: {case!r}; the sizing chooses between {' and '.join(CASE_CHOICES)}")
    if case == "C":
        raise InputError("case: C (series) is not drawn yet; the stage generator and the chain model hold case B "
                         "(shunt) only, so the sizing searches case B")


def seed_vector(stages) -> list:
    """The optimiser's vector nearest to a chain of drawn stages, as one member of its first population."""
    vector = []
    for stage in stages:
        drawn = stage.sizes
        current = drawn.tail_units * op.IUNIT_A
        ohms = op.technology().rppd.resistance_ohm(drawn.load_w, drawn.load_l)
        values = {"pair_w": drawn.pair_w, "pair_l": drawn.pair_l, "pair_finger": drawn.pair_finger_w,
                  "load_w": drawn.load_w, "drop": current * ohms / 2, "tail_units": drawn.tail_units,
                  "tail_finger": drawn.tail_finger_w, "tail_l": drawn.tail_l, "turns": stage.coil.turns,
                  "d": stage.coil.d}
        for name, least, greatest, _ in space.VARIABLES:
            vector.append(min(max(values[name], least), greatest))
    return vector


def search(start, seed: int = SEED, population: int = POPULATION, generations: int = GENERATIONS,
           jobs: int = 1) -> Result:
    """A seeded differential evolution over the stages' sizes; its length is set by counts, never by time."""
    bounds = space.bounds()
    integrality = [whole for _ in range(space.STAGES) for *_, whole in space.VARIABLES]
    began = time.perf_counter()
    context = multiprocessing.get_context("spawn")
    with context.Pool(jobs, initializer=start_worker) as pool:
        found = differential_evolution(
            energy, bounds, seed=seed, popsize=population, maxiter=generations, tol=0.0, atol=0.0,
            polish=False, init="latinhypercube", updating="deferred", workers=pool.map, integrality=integrality,
            x0=np.clip(start, [low for low, _ in bounds], [high for _, high in bounds]))
    seconds = time.perf_counter() - began

    order = np.argsort(found.population_energies)
    finalists = []
    for index in order:
        vector = found.population[index]
        try:
            candidate = space.decode(vector)
        except InputError:
            continue
        if all(candidate.stages != kept.stages for kept in finalists):
            finalists.append(candidate)
        if len(finalists) == CANDIDATES:
            break
    if not finalists:
        raise InputError("the search ended with no chain that can be drawn")
    best = finalists[0]
    judged = judge.judge(best.stages, frequency=judge.FULL_FREQUENCY)
    feasible = int(np.sum(found.population_energies < judge.INFEASIBLE))
    return Result(best, judged, int(found.nfev), feasible, seconds, finalists)


def commit() -> str:
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() \
        or "unknown"


def plain(value):
    """Figures as plain numbers for JSON, nan written as null."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def stage_record(stage) -> dict:
    drawn = stage.sizes
    return {"pair_w_um": drawn.pair_w, "pair_l_um": drawn.pair_l, "pair_fingers": drawn.pair_fingers,
            "tail_w_um": drawn.tail_w, "tail_l_um": drawn.tail_l, "tail_fingers": drawn.tail_fingers,
            "load_w_um": drawn.load_w, "load_l_um": drawn.load_l, "rated_current_ma": drawn.rated_current,
            "coil": {"w_um": stage.coil.w, "s_um": stage.coil.s, "d_um": stage.coil.d, "turns": stage.coil.turns},
            "l_s_nh": stage.peaking.l_s * 1e9, "tail_current_ma": drawn.tail_units * op.IUNIT_A * 1e3}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="size the chain's stages on its model, then verify in ngspice")
    parser.add_argument("spec", help="the specification, whose stages seed the search")
    parser.add_argument("--case", default="B", help="peaking case, B or C")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--population", type=int, default=POPULATION, help="members per variable")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--sizes", required=True, help="the sizes file to write")
    parser.add_argument("--record", required=True, help="the run's record, JSON")
    parser.add_argument("--verify", help="folder for the ngspice verification of the finalists")
    parser.add_argument("--budget", type=int, default=verify.BUDGET, help="ngspice runs for the verification")
    args = parser.parse_args(argv)

    try:
        check_case(args.case)
        start = seed_vector(spec.load(args.spec).stages)
        result = search(start, args.seed, args.population, args.generations, args.jobs)
        command = " ".join(["python -m pember_peak.sizing.search", *(argv if argv is not None else sys.argv[1:])])
        first = f"generated by {command} at commit {commit()}; seed {args.seed}, {result.evaluations} evaluations"
        write_sizes(Path(args.sizes), result.candidate.stages, PeakingChoice(args.case, 0.0, 0.0), first)

        record = {
            "command": command, "commit": commit(), "seed": args.seed, "case": args.case,
            "evaluations": result.evaluations, "feasible_in_last_population": result.feasible,
            "search_seconds": round(result.seconds, 1), "jobs": args.jobs,
            "bias": "each tail mirrors the benches' stand-in reference, eight tail units at iunit (0.12 mA) each; "
                    "the stage current follows the tail node, and neither a drop nor a gain is held",
            "score": result.judgement.score, "violations": result.judgement.violations,
            "refusal": result.judgement.refusal, "stages": [stage_record(one) for one in result.candidate.stages],
            "model": plain(result.judgement.figures),
            "finalists": [[stage_record(one) for one in finalist.stages] for finalist in result.finalists],
        }
        if args.verify:
            budget = verify.Budget(args.budget)
            record["verification"] = []
            for index, finalist in enumerate(result.finalists):
                folder = Path(args.verify) / f"finalist{index}"
                found = verify.verify(finalist.stages, ("tt", "slow", "fast"), folder, jobs=min(args.jobs, 3),
                                      budget=budget)
                evaluations = [chain.evaluate(finalist.stages, judge.corners()[name]) for name in ("tt", "slow", "fast")]
                record["verification"].append(plain({"rows": verify.side_by_side(found, evaluations)}))
            record["ngspice_runs"] = budget.spent
        Path(args.record).parent.mkdir(parents=True, exist_ok=True)
        Path(args.record).write_text(json.dumps(record, indent=1) + "\n")
    except InputError as exc:
        print(f"pember-peak sizing: {exc}", file=sys.stderr)
        return 2
    print(f"{result.evaluations} evaluations in {result.seconds:.0f} s on {args.jobs} jobs; score "
          f"{result.judgement.score:+.3f} ({result.judgement.figures.get('worst')}); "
          f"violations {result.judgement.violations or 'none'}")
    print(f"wrote {args.sizes} and {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
