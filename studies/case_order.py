#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from pember_peak.inputs import kit, tech  # noqa: E402
from pember_peak.peaking import device, order  # noqa: E402
from pember_peak.simulation import ngspice  # noqa: E402
from pember_peak.spirals import layout as spiral_layout, model as spiral_model  # noqa: E402

OUTPUT = ROOT / "doc/case_order.inc"
LIMITS = ROOT / "signoff/cml_la.limits.toml"
LIBRARY = ROOT / "models/inductor2.spice"
COMMAND = "make case-order"
CORNER = "tt"
# at most this many ngspice runs at once, each on one thread
WORKERS = 3

# Fig. 3 of the transformer-peaking paper, five 0.13 um common-source stages
PAPER_GHZ = {"A": 7.0, "B": 34.1, "C": 55.5, "D": 69.7, "E": 64.7, "F": 80.6}
VARIANTS = {False: "ripple bound", True: "ripple and out-of-band bounds"}


def commit_name() -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise SystemExit("case_order: git names no commit for this tree")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "src", "studies", "models", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


def row(cells) -> list:
    return [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]


def table(caption: str, header: list, rows: list) -> list:
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    lines += row(header)
    for cells in rows:
        lines += row(cells)
    return lines + [""]


def number(value: float, digits: str = ".2f") -> str:
    return format(value, digits)


def coil_text(coil, elements) -> str:
    return f"{coil.turns} turn{'s' if coil.turns > 1 else ''}, d {coil.d:g} um, {elements.inductance * 1e12:.1f} pH"


def ordering(bandwidths: dict) -> str:
    ranked = sorted(bandwidths, key=bandwidths.get)
    return " < ".join(ranked)


def chosen_table(variant: bool, choices: dict, ideal: dict) -> list:
    header = ["Case", "L_P (pH)", "L_S (pH)", "k", "Symbolic bw (GHz)", "Symbolic ripple (dB)",
              "Symbolic out-of-band peak (dB)", "ngspice bw (GHz)", "ngspice ripple (dB)",
              "ngspice out-of-band peak (dB)", "Paper, 0.13 um (GHz)"]
    rows = []
    for case in order.CASES:
        choice, simulated = choices[case], ideal[case]
        stage = choice.stage
        rows.append([case, number(stage.l_p * 1e12, ".1f"), number(stage.l_s * 1e12, ".1f"), number(stage.k, ".3f"),
                     number(choice.figures.bw_ghz), number(choice.figures.ripple_db),
                     number(choice.figures.oob_peak_db), number(simulated.bw_ghz), number(simulated.ripple_db),
                     number(simulated.oob_peak_db), number(PAPER_GHZ[case], ".1f")])
    return table(f"Ideal inductors, {VARIANTS[variant]}", header, rows)


def spiral_table(variant: bool, coils: dict, spirals: dict) -> list:
    header = ["Case", "L_P coil", "L_S coil", "ngspice bw (GHz)", "ngspice ripple (dB)",
              "ngspice out-of-band peak (dB)"]
    rows = []
    for case in order.CASES:
        if case not in spirals:
            continue
        drawn = coils[case]
        rows.append([case, coil_text(*drawn["l_p"]) if "l_p" in drawn else "none",
                     coil_text(*drawn["l_s"]) if "l_s" in drawn else "none", number(spirals[case].bw_ghz),
                     number(spirals[case].ripple_db), number(spirals[case].oob_peak_db)])
    return table(f"2-pi spiral models, {VARIANTS[variant]}", header, rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="the bandwidth ordering of peaking cases A to F on the reference "
                                                 "device, symbolic and in ngspice")
    parser.add_argument("--folder", default=str(ROOT / "build/case_order"),
                        help="run folder, emptied first (default build/case_order)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    commit = commit_name()
    folder = Path(args.folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # reference device and coil rules
    corner = ngspice.load_corners(LIMITS)[CORNER]
    reference = device.operating_point(CORNER, folder / "op", ROOT)
    base = device.stage(reference)
    technology = tech.load()
    values = spiral_model.coefficients(technology)
    rules = spiral_layout.coil_rules(technology, kit.drc_rules(kit.kit_root()))

    # symbolic searches
    choices = {variant: {case: order.search(base, case, variant) for case in order.CASES} for variant in VARIANTS}
    searched = time.monotonic() - start
    coils = {variant: {case: order.coils_for(choices[variant][case].stage, values, rules) for case in order.CASES}
             for variant in VARIANTS}

    # ngspice runs, at most WORKERS at once
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for case in "EF":
            stage = choices[False][case].stage
            jobs[("sense", case)] = pool.submit(order.stage_mismatch, stage, folder / f"sense_{case}")
        for variant, name in ((False, "ripple"), (True, "oob")):
            for case in order.CASES:
                stage = choices[variant][case].stage
                jobs[("ideal", variant, case)] = pool.submit(
                    order.simulate, reference, stage, corner, folder / f"{name}_ideal_{case}")
                drawn = coils[variant][case]
                if drawn:
                    jobs[("spiral", variant, case)] = pool.submit(
                        order.simulate, reference, stage, corner, folder / f"{name}_spiral_{case}",
                        drawn, LIBRARY)
        results = {key: job.result() for key, job in jobs.items()}
    wall = time.monotonic() - start

    ideal = {variant: {case: results[("ideal", variant, case)] for case in order.CASES} for variant in VARIANTS}
    spirals = {variant: {key[2]: found for key, found in results.items() if key[:2] == ("spiral", variant)}
               for variant in VARIANTS}
    bandwidths = {variant: {case: ideal[variant][case].bw_ghz for case in order.CASES} for variant in VARIANTS}
    evaluations = sum(choice.evaluations for variant in VARIANTS for choice in choices[variant].values())
    bounded = [f"{case} ({', '.join(choice.at_bound())})" for variant in VARIANTS
               for case, choice in choices[variant].items() if choice.at_bound()]

    # the include
    lines = [
        f".. generated by studies/case_order.py ({COMMAND}) at commit {commit}; run it again to renew",
        "",
        f"The figures below were made by ``{COMMAND}`` at commit {commit}, in {wall:.0f} s of wall time "
        f"({searched:.0f} s of it in the {evaluations} symbolic evaluations of the twelve searches) with at most "
        f"{WORKERS} ngspice runs at once. The reference device at {CORNER} gives g_m {reference.gm * 1e3:.2f} mS, "
        f"a load of {reference.load_ohm:.2f} ohm, C_d {base.c_d * 1e15:.2f} fF, C_g {base.c_g * 1e15:.2f} fF and "
        f"1/g_o {1 / base.g_o:.0f} ohm.",
        "",
    ]
    for variant in VARIANTS:
        lines += chosen_table(variant, choices[variant], ideal[variant])
        held = "holds" if order.holds(bandwidths[variant]) else "does not hold"
        lines += [f"With the {VARIANTS[variant]}, the ngspice bandwidths rise as {ordering(bandwidths[variant])}, "
                  f"so the paper's order {' < '.join(order.ORDER)} {held}. The symbolic bandwidths rise as "
                  f"{ordering({case: choice.figures.bw_ghz for case, choice in choices[variant].items()})}.", ""]
    for variant in VARIANTS:
        lines += spiral_table(variant, coils[variant], spirals[variant])
    sense = max(results[("sense", case)] for case in "EF")
    lines += [f"The one-stage decks of cases E and F (ideal elements, ripple bound) differ from Z_T(s) by at most "
              f"{sense:.2g} of its magnitude over the sweep.",
              "" if not bounded else f"Values on a bound of the search: {', '.join(bounded)}.", ""]
    OUTPUT.write_text("\n".join(lines).rstrip("\n") + "\n")

    print("\n".join(lines))
    print(f"wrote {OUTPUT.relative_to(ROOT)} in {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
